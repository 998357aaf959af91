`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD = 100.0;
    localparam integer CYCLES = 17;            // rising edges from launch to done, both counted
    localparam integer STROBES = 6;
    localparam integer MIDSCALE = 32;
    localparam real INPUT_LSB_UA = 0.125 / 8.0;  // one DAC step referred to the column
    localparam real SWEEP_STEP_UA = INPUT_LSB_UA / 4.0;
    localparam integer SWEEP_STEPS = 192;      // each side, 48 LSB, past the DAC's 31.5
    localparam real SETTLE_NS = 1000.0;        // a static probe waits this long after its code
    localparam integer REPORT_LIMIT = 5;       // failure messages printed per case

    // DUT AND CHANNEL
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp;
    logic       cal;
    logic       strobe;
    logic       done;
    logic [5:0] code;
    real        i_column_ua = 0.0;
    real        i_load_ua;

    always #(PERIOD / 2) clk = ~clk;

    trim_sar sar (.clk, .rst_n, .start, .cmp, .cal, .strobe, .done, .code);

    channel_model channel (
        .code, .cal, .strobe, .i_column_ua, .cmp, .i_load_ua
    );

    // REFERENCE CHANNEL
    // A second model at the same offset is held in calibration mode at one
    // code at a time and strobed once it has settled, so every code that the
    // search returns is checked against the static transition of the channel.
    logic [5:0] probe_code = MIDSCALE;
    logic       probe_strobe = 1'b0;
    logic       probe_cmp;
    real        probe_load_ua;

    channel_model reference (
        .code(probe_code), .cal(1'b1), .strobe(probe_strobe), .i_column_ua,
        .cmp(probe_cmp), .i_load_ua(probe_load_ua)
    );

    // MONITORS
    integer cal_rises = 0;
    integer done_rises = 0;
    integer strobe_rises = 0;

    always @(posedge cal) cal_rises++;
    always @(posedge done) done_rises++;
    always @(posedge strobe) strobe_rises++;

    // FAILURE COUNT
    string  case_name;
    integer case_failures;
    integer failures = 0;
    integer cases = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            case_failures++;
            if (case_failures <= REPORT_LIMIT) $display("  %s: %s at %0.0f ns", case_name, what, $realtime);
        end
    endtask

    task automatic end_case(input string summary);
        $display("case %s: %s, failures %0d", case_name, summary, case_failures);
        failures += case_failures;
        cases++;
    endtask

    // STEPS
    // start and the reference's inputs change at the falling edge, because
    // start must come from the clk domain.
    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // Called just after a rising edge. rst_n falls between edges, as an
    // asynchronous reset may, and start falls while reset is low.
    task automatic apply_reset(input integer count);
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1;
        expect_true(cal === 1'b0 && done === 1'b0 && strobe === 1'b0 && code === MIDSCALE,
                    $sformatf("outputs not cleared at once by reset (cal %b done %b strobe %b code %0d)",
                              cal, done, strobe, code));
        @(negedge clk) start = 1'b0;
        repeat (count) @(posedge clk);
        #(PERIOD * 0.2) rst_n = 1'b1;
        cycles(3);
    endtask

    // One calibration from the rising edge of start, checked edge by edge.
    // start stays high afterwards.
    task automatic calibrate(output logic [5:0] result);
        integer edges;
        integer strobes_before;

        @(negedge clk) start = 1'b1;
        strobes_before = strobe_rises;
        @(posedge clk) #1;
        expect_true(cal === 1'b1 && done === 1'b0 && code === MIDSCALE,
                    $sformatf("launch edge left cal %b done %b code %0d", cal, done, code));
        edges = 1;
        while (done !== 1'b1 && edges < 2 * CYCLES) begin
            @(posedge clk) #1;
            edges++;
            if (done !== 1'b1) expect_true(cal === 1'b1, "cal fell before done");
        end
        expect_true(edges == CYCLES, $sformatf("done after %0d edges", edges));
        expect_true(cal === 1'b0, "cal still high at done");
        expect_true(strobe_rises - strobes_before == STROBES,
                    $sformatf("%0d strobes in one calibration", strobe_rises - strobes_before));
        result = code;
    endtask

    task automatic release_start();
        @(negedge clk) start = 1'b0;
    endtask

    task automatic probe(input logic [5:0] value, output logic decision);
        probe_code = value;
        #(SETTLE_NS) probe_strobe = 1'b1;
        #(PERIOD / 2) probe_strobe = 1'b0;
        #(PERIOD / 2) decision = probe_cmp;
    endtask

    // The search keeps the highest code at which out stays below vmid, so
    // the channel must read low at the result and high one code above.
    task automatic check_transition(input logic [5:0] result, input string where);
        logic decision;
        if (result != 0) begin
            probe(result, decision);
            expect_true(decision === 1'b0, $sformatf("%s: out above vmid at the result %0d", where, result));
        end
        if (result != 63) begin
            probe(result + 1, decision);
            expect_true(decision === 1'b1, $sformatf("%s: out below vmid one code above the result %0d",
                                                     where, result));
        end
    endtask

    task automatic set_offset(input real offset_ua);
        i_column_ua = offset_ua;
        cycles(10);
    endtask

    // CASES
    task automatic sweep_case();
        logic [5:0] result;
        logic [5:0] previous;
        logic [63:0] reached;
        integer rises;
        integer falls;
        integer direction;

        begin_case("sweep");
        reached = '0;
        rises = 0;
        falls = 0;
        for (int k = -SWEEP_STEPS; k <= SWEEP_STEPS; k++) begin
            set_offset(k * SWEEP_STEP_UA);
            calibrate(result);
            release_start();
            check_transition(result, $sformatf("%.4f uA", k * SWEEP_STEP_UA));
            reached[result] = 1'b1;
            if (k > -SWEEP_STEPS && result > previous) rises++;
            if (k > -SWEEP_STEPS && result < previous) falls++;
            previous = result;
        end

        // Either direction is accepted, as long as it holds over the range.
        direction = rises > falls ? 1 : -1;
        expect_true(rises == 0 || falls == 0,
                    $sformatf("code not monotonic in the offset (%0d rises, %0d falls)", rises, falls));
        expect_true(rises + falls > 0, "code does not move with the offset");
        for (int c = 0; c < 64; c++) expect_true(reached[c], $sformatf("code %0d never reached", c));
        end_case($sformatf("%0d offsets from %.3f to %.3f uA, %0d of 64 codes reached, code %s with the offset",
                           2 * SWEEP_STEPS + 1, -SWEEP_STEPS * SWEEP_STEP_UA, SWEEP_STEPS * SWEEP_STEP_UA,
                           $countones(reached), direction > 0 ? "rising" : "falling"));
    endtask

    task automatic start_held_case(input real offset_ua);
        logic [5:0] result;
        integer cal_before;
        integer done_before;

        begin_case("start_held");
        set_offset(offset_ua);
        cal_before = cal_rises;
        done_before = done_rises;
        calibrate(result);
        repeat (4 * CYCLES) begin
            @(posedge clk) #1;
            expect_true(done === 1'b1 && cal === 1'b0 && code === result,
                        $sformatf("start held high: done %b cal %b code %0d after the result %0d",
                                  done, cal, code, result));
        end
        release_start();
        repeat (CYCLES) begin
            @(posedge clk) #1;
            expect_true(done === 1'b1 && code === result, "code or done lost when start fell");
        end
        expect_true(cal_rises - cal_before == 1, $sformatf("%0d launches", cal_rises - cal_before));
        expect_true(done_rises - done_before == 1, $sformatf("done rose %0d times", done_rises - done_before));
        end_case($sformatf("start held %0d cycles past done, launches %0d, code %0d",
                           4 * CYCLES, cal_rises - cal_before, result));
    endtask

    task automatic start_through_reset_case(input real offset_ua);
        logic [5:0] result;
        integer cal_before;
        integer strobes_before;
        integer launches;

        begin_case("start_through_reset");
        set_offset(offset_ua);
        @(posedge clk) #(PERIOD * 0.3) rst_n = 1'b0;
        @(negedge clk) start = 1'b1;
        cal_before = cal_rises;
        strobes_before = strobe_rises;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.2) rst_n = 1'b1;
        repeat (2 * CYCLES) begin
            @(posedge clk) #1;
            expect_true(cal === 1'b0 && done === 1'b0 && code === MIDSCALE,
                        $sformatf("start high through reset: cal %b done %b code %0d", cal, done, code));
        end
        launches = cal_rises - cal_before;
        expect_true(launches == 0 && strobe_rises == strobes_before,
                    "a calibration launched with start high through reset");

        // the next rising edge of start still launches
        release_start();
        cycles(2);
        calibrate(result);
        release_start();
        check_transition(result, "after reset");
        end_case($sformatf("launches %0d in %0d cycles after reset, then code %0d from a new start",
                           launches, 2 * CYCLES, result));
    endtask

    task automatic reset_inside_case(input real first_ua, input real second_ua);
        logic [5:0] result;
        integer cal_before;

        begin_case("reset_inside");
        for (int at = 1; at < CYCLES; at++) begin
            set_offset(first_ua);
            @(negedge clk) start = 1'b1;
            repeat (at) @(posedge clk);
            apply_reset(3);
            cal_before = cal_rises;
            repeat (CYCLES) begin
                @(posedge clk) #1;
                expect_true(cal === 1'b0 && done === 1'b0 && code === MIDSCALE,
                            $sformatf("reset after edge %0d: cal %b done %b code %0d", at, cal, done, code));
            end
            expect_true(cal_rises == cal_before, $sformatf("reset after edge %0d relaunched", at));

            set_offset(second_ua);
            calibrate(result);
            release_start();
            check_transition(result, $sformatf("restart after a reset at edge %0d", at));
        end
        end_case($sformatf("reset after each of edges 1 to %0d of a calibration at %.3f uA, then one at %.3f uA",
                           CYCLES - 1, first_ua, second_ua));
    endtask

    task automatic back_to_back_case(input real first_ua, input real second_ua);
        logic [5:0] first;
        logic [5:0] second;

        begin_case("back_to_back");
        set_offset(first_ua);
        calibrate(first);
        check_transition(first, "first calibration");

        // start falls right after done and rises one cycle later
        i_column_ua = second_ua;
        release_start();
        calibrate(second);
        release_start();
        check_transition(second, "second calibration");
        expect_true(first != second, "both calibrations returned the same code");
        end_case($sformatf("codes %0d at %.3f uA then %0d at %.3f uA, one cycle apart",
                           first, first_ua, second, second_ua));
    endtask

    // RUN
    initial begin
        #1 rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        sweep_case();
        start_held_case(0.2);
        start_through_reset_case(-0.2);
        reset_inside_case(0.3, -0.3);
        back_to_back_case(-0.3, 0.3);

        $display("cases %0d", cases);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
