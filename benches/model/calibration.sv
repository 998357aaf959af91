// Calibrations of the channel model by trim_sar, at known column currents and over a frame of columns.
`timescale 1ns / 1ps

module model_calibration;

    localparam integer COLUMNS = 256;
    localparam integer CASES_MAX = 16;
    localparam real CLOCK_NS = 100.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // NOMINAL CHANNEL AT KNOWN COLUMN CURRENTS
    logic       case_start = 1'b0;
    real        case_column_ua = 0.0;
    logic       case_cal;
    logic       case_strobe;
    logic       case_done;
    logic       case_cmp;
    logic [5:0] case_code;
    real        case_load_ua;

    trim_sar case_sar (
        .clk(clk), .rst_n(rst_n), .start(case_start), .cmp(case_cmp),
        .cal(case_cal), .strobe(case_strobe), .done(case_done), .code(case_code)
    );

    channel_model case_channel (
        .code(case_code), .cal(case_cal), .strobe(case_strobe), .i_column_ua(case_column_ua),
        .cmp(case_cmp), .i_load_ua(case_load_ua)
    );

    // FRAME OF COLUMNS AT THE DARK LEVEL
    logic frame_start = 1'b0;
    logic frame_before = 1'b0;          // samples the load at code 32
    logic frame_after = 1'b0;           // samples the load at the calibrated code
    real  frame_column_ua = 0.0;

    for (genvar k = 0; k < COLUMNS; k++) begin : frame
        logic       cal;
        logic       strobe;
        logic       done;
        logic       cmp;
        logic [5:0] code;
        real        load_ua;
        real        before_ua;

        trim_sar sar (
            .clk(clk), .rst_n(rst_n), .start(frame_start), .cmp(cmp),
            .cal(cal), .strobe(strobe), .done(done), .code(code)
        );

        channel_model #(.COLUMN(k)) channel (
            .code(code), .cal(cal), .strobe(strobe), .i_column_ua(frame_column_ua),
            .cmp(cmp), .i_load_ua(load_ua)
        );

        always @(posedge frame_before) before_ua = load_ua;

        always @(posedge frame_after)
            $display("column %0d code %0d done %0b before_ua %.6f after_ua %.6f",
                     k, code, done, before_ua, load_ua);
    end

    // CASES
    real    case_currents [0:CASES_MAX - 1];
    integer cases;

    task automatic read_cases;
        string path, line, first, extra;
        real value;
        integer file, number;
        if (!$value$plusargs("model_cases=%s", path))
            $fatal(1, "model_calibration: no +model_cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_calibration: cannot open %s", path);
        cases = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f %s", value, extra) != 1 || cases == CASES_MAX)
                $fatal(1, "model_calibration: %s:%0d does not parse: %s", path, number, line);
            case_currents[cases] = value;
            cases = cases + 1;
        end
        $fclose(file);
        if (cases == 0)
            $fatal(1, "model_calibration: %s holds no case", path);
    endtask

    // start and the column current change on the falling clock edge, since
    // trim_sar samples start without a synchroniser.
    task automatic calibrate_case(input integer index);
        @(negedge clk);
        case_column_ua = case_currents[index];
        case_start = 1'b1;
        fork
            @(posedge case_done);
            begin
                #(30 * CLOCK_NS);
                $fatal(1, "model_calibration: case %0d did not finish", index);
            end
        join_any
        disable fork;
        @(negedge clk);
        $display("case %0d current_ua %.6f code %0d", index, case_currents[index], case_code);
        case_start = 1'b0;
        case_column_ua = 0.0;
        #(5 * CLOCK_NS);
    endtask

    // SEQUENCE
    // rst_n starts high and falls after a step, so that its edge resets
    // every register.
    initial begin
        read_cases();
        #(CLOCK_NS);
        rst_n = 1'b0;
        #(3 * CLOCK_NS);
        rst_n = 1'b1;
        #(10 * CLOCK_NS);

        fork
            begin
                frame_before = 1'b1;
                @(negedge clk);
                frame_start = 1'b1;
                #(25 * CLOCK_NS);
                frame_start = 1'b0;
                #(10 * CLOCK_NS);
                frame_after = 1'b1;
            end
            for (int index = 0; index < cases; index++)
                calibrate_case(index);
        join
        #(CLOCK_NS);
        $finish;
    end

endmodule
