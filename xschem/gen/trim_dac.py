# Writes xschem/trim_dac.sch. Devices connect by labels on every pin.
import os
P = 'sky130_fd_pr/pfet_g5v0d10v5.sym'
N = 'sky130_fd_pr/nfet_g5v0d10v5.sym'
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
lab = [0]
def label(x, y, net, right=False):
    lab[0] += 1
    out.append('C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, 1 if right else 0, lab[0], net))
def text(x, y, s, size=0.16):
    out.append('T {%s} %g %g 0 0 %g %g {}' % (s, x, y, size, size))
def mos(kind, name, x, y, d, g, s, b, w, l, note=None):
    sym, model = (P, 'pfet_g5v0d10v5') if kind == 'p' else (N, 'nfet_g5v0d10v5')
    out.append('C {%s} %g %g 0 0 {name=%s W=%g L=%g nf=1 model=%s spiceprefix=X mult=1}' % (sym, x, y, name, w, l, model))
    top, bottom = (s, d) if kind == 'p' else (d, s)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, b, True)
    label(x - 20, y, g)
    if note:
        text(x + 50, y - 20, note)
def res(name, x, y, a, b, body, w, l, note=None):
    out.append('C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}' % (x, y, name, w, l))
    label(x, y - 30, a, True); label(x, y + 30, b, True); label(x - 20, y, body)
    if note: text(x + 30, y - 20, note)
def mim(name, x, y, a, b, w, l, note=None):
    out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %g %g 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}' % (x, y, name, w, l))
    label(x, y - 30, a, True); label(x, y + 30, b, True)
    if note: text(x + 30, y - 20, note)
def pin(x, y, net, flip=1):
    lab[0] += 1
    out.append('C {devices/iopin.sym} %g %g 0 %d {name=p%d lab=%s}' % (x, y, flip, lab[0], net))

# PORTS
pin(3300, 0, 'out', 0)
for i, n in enumerate(['d5', 'd4', 'd3', 'd2', 'd1', 'd0', 'db5', 'db4', 'db3', 'db2', 'db1', 'db0']):
    pin(-400, -440 + 30 * i, n)
pin(-400, -60, 'iref'); pin(-400, -520, 'vdd'); pin(-400, 520, 'vss')
for i, n in enumerate(['d5', 'd4', 'd3', 'd2', 'd1', 'd0', 'db5', 'db4', 'db3', 'db2', 'db1', 'db0']):
    out.append('N -400 %g -360 %g {lab=%s}' % (-440 + 30 * i, -440 + 30 * i, n))
    label(-360, -440 + 30 * i, n, True)
out.append('N -400 -60 -360 -60 {lab=iref}'); label(-360, -60, 'iref', True)
out.append('N -400 -520 -360 -520 {lab=vdd}'); label(-360, -520, 'vdd', True)
out.append('N -400 520 -360 520 {lab=vss}'); label(-360, 520, 'vss', True)

# P REFERENCE
text(-160, -640, 'P REFERENCE', 0.35)
mos('p', 'MPREF[0..7]', -120, -400, 'pref', 'vbp', 'vdd', 'vdd', 2, 12, '8 units for 1 uA')
mos('p', 'MPREFC', -120, -260, 'vbp', 'iref', 'pref', 'vdd', 16, 1, 'unit cascode density')
res('RPBIAS', -100, -120, 'vbp', 'iref', 'vss', 0.35, 180, 'reference VSD near 0.3 V')

# N REFERENCE
text(200, -640, 'N REFERENCE', 0.35)
mos('p', 'MPFEED[0..6]', 240, -400, 'pfeed', 'vbp', 'vdd', 'vdd', 2, 12, '7 units for 0.875 uA')
mos('p', 'MPFEEDC', 240, -260, 'ncref', 'iref', 'pfeed', 'vdd', 14, 1, 'as MPREFC')
res('RNBIAS', 260, -120, 'ncref', 'vbn', 'vss', 0.35, 194, 'reference VDS near 0.3 V')
mos('n', 'MNREFC', 240, 260, 'vbn', 'ncref', 'nref', 'vss', 7, 1, 'unit cascode density')
mos('n', 'MNREF[0..6]', 240, 400, 'nref', 'vbn', 'vss', 'vss', 2, 12, '7 units, 125 nA each')

# CASCODE LINES
text(520, -640, 'CASCODE LINES', 0.35)
text(520, -600, 'Each line has a stack of its own (vcp 0.4 uA, vcn 0.5 uA), so a kick from out reaches no unit gate line.', 0.14)
mos('p', 'MPLT', 560, -400, 'plt', 'vcp', 'vdd', 'vdd', 3.2, 12, 'twice the unit density')
mos('p', 'MPLC', 560, -260, 'vcp', 'vcp', 'plt', 'vdd', 6.4, 1, 'unit cascode density')
mos('n', 'MNLSINK', 560, 400, 'vcp', 'vbn', 'vss', 'vss', 2.14, 4, '0.4 uA')
mos('p', 'MPLFEED', 820, -400, 'vcn', 'vbp', 'vdd', 'vdd', 2.68, 4, '0.5 uA')
mos('n', 'MNLC', 820, 260, 'vcn', 'vcn', 'nlt', 'vss', 4, 1, 'unit cascode density')
mos('n', 'MNLT', 820, 400, 'nlt', 'vcn', 'vss', 'vss', 2, 12, '4 times the unit density')

# P HALF UNIT AND P BITS
text(1080, -640, 'P HALF UNIT AND P BITS', 0.35)
text(1080, -600, 'A unit that is off has its switch open and its drain clamped to vdd, so it draws nothing.', 0.14)
mos('p', 'MPHA', 1120, -400, 'phalf', 'vbp', 'vdd', 'vdd', 2, 12, 'two units in series\ngive 62.5 nA')
mos('p', 'MPHB', 1120, -280, 'sphalf', 'vbp', 'phalf', 'vdd', 2, 12)
mos('p', 'MPCH', 1120, -160, 'pbus', 'vcp', 'sphalf', 'vdd', 2, 1)
mos('p', 'MPCLH', 1240, -280, 'sphalf', 'd5', 'vdd', 'vdd', 1, 1, 'clamp')
psw = {0: 1, 1: 1, 2: 1, 3: 1, 4: 2}
for k in range(5):
    x = 1400 + 300 * k
    n = 2 ** k
    name = 'MPU%d_[0..%d]' % (k, n - 1) if n > 1 else 'MPU0_0'
    mos('p', name, x, -400, 'sp%d' % k, 'vbp', 'vdd', 'vdd', 2, 12, 'unit 125 nA, L 12 for matching' if k == 0 else None)
    mos('p', 'MPC%d' % k, x, -280, 'cp%d' % k, 'vcp', 'sp%d' % k, 'vdd', 2 * n, 1, 'W scales with the bit' if k == 0 else None)
    mos('p', 'MPSW%d' % k, x, -160, 'pbus', 'enpb%d' % k, 'cp%d' % k, 'vdd', psw[k], 0.5)
    mos('p', 'MPCL%d' % k, x + 140, -400, 'sp%d' % k, 'enp%d' % k, 'vdd', 'vdd', 1, 1, 'clamp' if k == 0 else None)

# N HALF UNIT AND N BITS
text(1080, 560, 'N HALF UNIT AND N BITS', 0.35)
text(1080, 600, 'A clear bit sinks, so code c gives c - 31.5 LSB.', 0.14)
mos('n', 'MNCH', 1120, 160, 'nbus', 'vcn', 'snhalf', 'vss', 1, 1)
mos('n', 'MNHB', 1120, 280, 'snhalf', 'vbn', 'nhalf', 'vss', 2, 12, 'two units in series\ngive 62.5 nA')
mos('n', 'MNHA', 1120, 400, 'nhalf', 'vbn', 'vss', 'vss', 2, 12)
mos('n', 'MNCLH', 1240, 280, 'snhalf', 'd5', 'vss', 'vss', 1, 1, 'clamp')
for k in range(5):
    x = 1400 + 300 * k
    n = 2 ** k
    name = 'MNU%d_[0..%d]' % (k, n - 1) if n > 1 else 'MNU0_0'
    mos('n', 'MNSW%d' % k, x, 160, 'nbus', 'enn%d' % k, 'cn%d' % k, 'vss', psw[k], 0.5)
    mos('n', 'MNC%d' % k, x, 280, 'cn%d' % k, 'vcn', 'sn%d' % k, 'vss', n, 1, 'W scales with the bit' if k == 0 else None)
    mos('n', name, x, 400, 'sn%d' % k, 'vbn', 'vss', 'vss', 2, 12, 'unit 125 nA, L 12 for matching' if k == 0 else None)
    mos('n', 'MNCL%d' % k, x + 140, 400, 'sn%d' % k, 'ennb%d' % k, 'vss', 'vss', 1, 1, 'clamp' if k == 0 else None)

# BUS SWITCHES
text(2920, -640, 'BUS SWITCHES', 0.35)
text(2920, -600, 'An on bus switch has its gate at the other half\'s cascode line, so it\ncascodes its bus over most of the swing and keeps out off vcp and vcn.', 0.14)
mos('p', 'MPBUS', 3120, -60, 'out', 'pbg', 'pbus', 'vdd', 12, 0.5, 'sources from code 32 up, wide\nfor headroom with its gate at vcn')
mos('n', 'MNBUS', 3120, 60, 'out', 'nbg', 'nbus', 'vss', 12, 0.5, 'sinks below code 32')
out.append('N 3140 -30 3140 30 {lab=out}')
out.append('N 3140 0 3300 0 {lab=out}')
mos('p', 'MPBD', 2960, -400, 'pbg', 'd5', 'vdd', 'vdd', 1, 0.5, 'low to vcn')
mos('n', 'MNBD', 2960, -280, 'pbg', 'd5', 'vcn', 'vss', 1, 0.5)
mos('p', 'MPND', 2960, 280, 'nbg', 'd5', 'vcp', 'vdd', 1, 0.5, 'high to vcp')
mos('n', 'MNND', 2960, 400, 'nbg', 'd5', 'vss', 'vss', 1, 0.5)

# BIT ENABLES
text(1080, 760, 'BIT ENABLES', 0.35)
text(1080, 800, 'A P bit is on while d5 and its d are high, an N bit while db5 and its db are high.', 0.14)
for k in range(5):
    x = 1400 + 300 * k
    y = 1000
    mos('p', 'MPNA%d' % k, x, y, 'enpb%d' % k, 'd5', 'vdd', 'vdd', 1, 0.5)
    mos('p', 'MPNB%d' % k, x + 120, y, 'enpb%d' % k, 'd%d' % k, 'vdd', 'vdd', 1, 0.5)
    mos('n', 'MNNA%d' % k, x, y + 120, 'enpb%d' % k, 'd5', 'pna%d' % k, 'vss', 1, 0.5)
    mos('n', 'MNNB%d' % k, x, y + 240, 'pna%d' % k, 'd%d' % k, 'vss', 'vss', 1, 0.5)
    mos('p', 'MPIA%d' % k, x + 120, y + 120, 'enp%d' % k, 'enpb%d' % k, 'vdd', 'vdd', 1, 0.5)
    mos('n', 'MNIA%d' % k, x + 120, y + 240, 'enp%d' % k, 'enpb%d' % k, 'vss', 'vss', 0.5, 0.5)
    y = 1400
    mos('p', 'MPNC%d' % k, x, y, 'ennb%d' % k, 'db5', 'vdd', 'vdd', 1, 0.5)
    mos('p', 'MPND%d' % k, x + 120, y, 'ennb%d' % k, 'db%d' % k, 'vdd', 'vdd', 1, 0.5)
    mos('n', 'MNNC%d' % k, x, y + 120, 'ennb%d' % k, 'db5', 'nnb%d' % k, 'vss', 1, 0.5)
    mos('n', 'MNND%d' % k, x, y + 240, 'nnb%d' % k, 'db%d' % k, 'vss', 'vss', 1, 0.5)
    mos('p', 'MPIB%d' % k, x + 120, y + 120, 'enn%d' % k, 'ennb%d' % k, 'vdd', 'vdd', 1, 0.5)
    mos('n', 'MNIB%d' % k, x + 120, y + 240, 'enn%d' % k, 'ennb%d' % k, 'vss', 'vss', 0.5, 0.5)

# KICK COMPENSATION
text(1080, 1760, 'KICK COMPENSATION', 0.35)
text(1080, 1800, 'A unit turning on lowers the charge in its channel and pulls its gate line. Each enable\n'
     'drives a MOS capacitor on the same line the other way, sized by simulation over the corners.', 0.14)
for k in range(5):
    x = 1400 + 300 * k
    mos('p', 'MPK%d' % k, x, 1960, 'enp%d' % k, 'vbp', 'enp%d' % k, 'vdd', round(0.52 * 2 ** k, 3), 12, '0.52 um per unit' if k == 0 else None)
    mos('n', 'MNK%d' % k, x, 2120, 'ennb%d' % k, 'vbn', 'ennb%d' % k, 'vss', round(0.43 * 2 ** k, 3), 11, '0.43 um per unit, L 11' if k == 0 else None)
mos('p', 'MPKH', 1100, 1960, 'd5', 'vbp', 'd5', 'vdd', 1.04, 12, 'half unit')
mos('n', 'MNKH', 1100, 2120, 'd5', 'vbn', 'd5', 'vss', 0.86, 11, 'half unit')

# WIRE LOAD
text(-400, 2300, 'WIRE LOAD', 0.35)
loads = [('vbp', 30), ('vbn', 20), ('iref', 5), ('ncref', 3), ('vcp', 10), ('vcn', 10), ('pref', 2), ('pfeed', 2),
         ('nref', 2), ('plt', 2), ('nlt', 2), ('pbus', 4), ('nbus', 4), ('pbg', 3), ('nbg', 3), ('phalf', 1), ('sphalf', 1),
         ('nhalf', 1), ('snhalf', 1)]
loads += [('sp%d' % k, [1, 1, 2, 3, 5][k]) for k in range(5)] + [('cp%d' % k, [1, 1, 1, 2, 2][k]) for k in range(5)]
loads += [('sn%d' % k, [1, 1, 2, 3, 5][k]) for k in range(5)] + [('cn%d' % k, [1, 1, 1, 2, 2][k]) for k in range(5)]
loads += [('enp%d' % k, 2) for k in range(5)] + [('enpb%d' % k, 2) for k in range(5)]
loads += [('enn%d' % k, 2) for k in range(5)] + [('ennb%d' % k, 2) for k in range(5)]
for i, (net, c) in enumerate(loads):
    x = -400 + 80 * (i % 30)
    y = 2400 + 160 * (i // 30)
    out.append('C {devices/capa.sym} %g %g 0 0 {name=CW_%s m=1 value=%gf}' % (x, y, net, c))
    label(x, y - 30, net, True)
    label(x, y + 30, 'vss', True)
text(-400, -200, 'Written by xschem/gen/trim_dac.py; edit that script, not this sheet.', 0.2)
sheet = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'trim_dac.sch')
open(sheet, 'w').write('\n'.join(out) + '\n')
