model calibrations by trim_sar at known column currents

* CIRCUIT
* The cal bench's circuit, in which scripts/model.tcl replaces the row
* source irow and the start source vstart by the sequences below.
.include $ROOT/benches/cal_circuit.spice

* SEQUENCE
* After the cal bench's power-up, five calibrations 2.2 us apart. For each
* the row is deselected at tcase, start rises 70 ns later, and the row
* draws inject0 to inject4 (set in front of this deck) until tcase + 2 us,
* after done, and then the dark level again.
.param t0=10.0u tcal=2.2u
.param t1={t0 + tcal} t2={t0 + 2 * tcal} t3={t0 + 3 * tcal} t4={t0 + 4 * tcal}
irow colfar 0 pwl(0 0 {tramp} {idark}
+ {t0} {idark} {t0 + 1n} {inject0} {t0 + 2u} {inject0} {t0 + 2u + 1n} {idark}
+ {t1} {idark} {t1 + 1n} {inject1} {t1 + 2u} {inject1} {t1 + 2u + 1n} {idark}
+ {t2} {idark} {t2 + 1n} {inject2} {t2 + 2u} {inject2} {t2 + 2u + 1n} {idark}
+ {t3} {idark} {t3 + 1n} {inject3} {t3 + 2u} {inject3} {t3 + 2u + 1n} {idark}
+ {t4} {idark} {t4 + 1n} {inject4} {t4 + 2u} {inject4} {t4 + 2u + 1n} {idark})
vstart start_source 0 pwl(0 0
+ {t0 + 70n} 0 {t0 + 71n} {vlogic} {t0 + 1u} {vlogic} {t0 + 1u + 1n} 0
+ {t1 + 70n} 0 {t1 + 71n} {vlogic} {t1 + 1u} {vlogic} {t1 + 1u + 1n} 0
+ {t2 + 70n} 0 {t2 + 71n} {vlogic} {t2 + 1u} {vlogic} {t2 + 1u + 1n} 0
+ {t3 + 70n} 0 {t3 + 71n} {vlogic} {t3 + 1u} {vlogic} {t3 + 1u + 1n} 0
+ {t4 + 70n} 0 {t4 + 71n} {vlogic} {t4 + 1u} {vlogic} {t4 + 1u + 1n} 0)

* SAVE
.save v(vlogic) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(colfar)

* CONTROL
.control
set num_threads=1
tran 1n 21u 0 1n
linearize
let last = length(time) - 1
if last < 21000
  echo "error: transient stopped early"
  quit 1
end

let half = 0.5 * v(vlogic)[last]
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half)
let code = code + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let done_high = v(done) gt half

* code and done 1.95 us after each deselect, and the column voltage over the
* calibration, which sets the current of the cal circuit's 100 MOhm shunt rrow
let k = 0
while k lt 5
  let start_index = 10000 + k * 2200
  let read_index = start_index + 1950
  let code_k = code[read_index]
  let done_k = done_high[read_index]
  let column_v = mean(v(colfar)[start_index + 100,start_index + 1800])
  echo "case_code_$&k = $&code_k"
  echo "case_done_$&k = $&done_k"
  echo "case_column_v_$&k = $&column_v"
  let k = k + 1
end
.endc
.end
