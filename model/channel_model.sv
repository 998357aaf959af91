// Real-number model of the column channel, from the column current to the comparator decision.
`timescale 1ns / 1ps

// i_column_ua is the current that the bench draws from the column beyond the
// dark level. A positive value raises the load current, as a positive output
// offset does, so the calibration ends at a lower code.
module channel_model #(
    parameter integer COLUMN = -1          // row of the column file, -1 for the nominal channel
) (
    input  logic [5:0] code,               // trim code from trim_sar
    input  logic       cal,                // calibration mode, adds the comparator's sink
    input  logic       strobe,             // comparator decides on the rising edge
    input  real        i_column_ua,        // bench current at the column less the dark level, uA
    output logic       cmp,                // high when out is above vmid at the last strobe
    output real        i_load_ua           // from out into the load, uA
);

    localparam real STEP_NS = 1.0;
    localparam real PI = 3.141592653589793;

    // PARAMETERS
    real gain;                          // mean current gain of the two halves
    real half_ratio;                    // gain of the upper half over that of the lower half
    real quiescent_ua;                  // each input branch at zero input
    real offset_residual_ua;            // load current at zero input that the halves leave
    real dark_error_ua;                 // dark source above 5 uA, reaches the input in read mode
    real pole_natural_mhz;
    real pole_quality;
    real dac_lsb_ua;
    real dac_deviation_ua [0:63];       // code c gives dac_lsb_ua * (c - 31.5) plus this
    real load_kohm;
    real comparator_trip_mv;            // out - vmid at which cmp turns high
    real comparator_sink_ua;            // drawn from out while cal is high

    logic [10:0] scalar_seen;
    logic [63:0] deviation_seen;

    // DERIVED
    real gain_up;                       // upper half, NMOS input device and PMOS mirror
    real gain_down;                     // lower half, PMOS input device and NMOS mirror
    real feedback_1;                    // y[n] = feedback_1 y[n-1] - feedback_2 y[n-2] + ...
    real feedback_2;

    // STATE
    real        column_before_ua;
    logic       cal_before;
    logic [5:0] code_before;
    real        amplifier_now_ua;       // static amplifier output
    real        trim_ua;
    real response_ua;
    real response_before_ua;
    real response_next_ua;

    // READING
    task automatic set_parameter(input string name, input real value, input string place);
        string digits, extra;
        integer index;
        if (name == "gain") begin
            gain = value;
            scalar_seen[0] = 1'b1;
        end else if (name == "half_ratio") begin
            half_ratio = value;
            scalar_seen[1] = 1'b1;
        end else if (name == "quiescent_ua") begin
            quiescent_ua = value;
            scalar_seen[2] = 1'b1;
        end else if (name == "offset_residual_ua") begin
            offset_residual_ua = value;
            scalar_seen[3] = 1'b1;
        end else if (name == "dark_error_ua") begin
            dark_error_ua = value;
            scalar_seen[4] = 1'b1;
        end else if (name == "pole_natural_mhz") begin
            pole_natural_mhz = value;
            scalar_seen[5] = 1'b1;
        end else if (name == "pole_quality") begin
            pole_quality = value;
            scalar_seen[6] = 1'b1;
        end else if (name == "dac_lsb_ua") begin
            dac_lsb_ua = value;
            scalar_seen[7] = 1'b1;
        end else if (name == "load_kohm") begin
            load_kohm = value;
            scalar_seen[8] = 1'b1;
        end else if (name == "comparator_trip_mv") begin
            comparator_trip_mv = value;
            scalar_seen[9] = 1'b1;
        end else if (name == "comparator_sink_ua") begin
            comparator_sink_ua = value;
            scalar_seen[10] = 1'b1;
        end else begin
            if (name.len() != 19 || name.substr(0, 16) != "dac_deviation_ua_")
                $fatal(1, "channel_model: %s: unknown parameter %s", place, name);
            digits = name.substr(17, 18);
            if ($sscanf(digits, "%d%s", index, extra) != 1 || index < 0 || index > 63)
                $fatal(1, "channel_model: %s: no code %s", place, digits);
            dac_deviation_ua[index] = value;
            deviation_seen[index] = 1'b1;
        end
    endtask

    task automatic read_parameters;
        string path, line, first, name, extra;
        real value;
        integer file, number;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "channel_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        scalar_seen = '0;
        deviation_seen = '0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f %s", name, value, extra) != 2)
                $fatal(1, "channel_model: %s:%0d does not parse: %s", path, number, line);
            set_parameter(name, value, $sformatf("%s:%0d", path, number));
        end
        $fclose(file);
        if (scalar_seen != '1 || deviation_seen != '1)
            $fatal(1, "channel_model: %s lacks parameters (found %b and %h)", path,
                   scalar_seen, deviation_seen);
    endtask

    // A column's row replaces the nominal half ratio, branch current, dark
    // error and trip point with that column's own.
    task automatic read_column;
        string path, line, first, extra;
        integer file, number, index, found;
        real ratio, quiescent, dark, trip;
        if (!$value$plusargs("model_columns=%s", path))
            $fatal(1, "channel_model: column %0d needs +model_columns=FILE", COLUMN);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        number = 0;
        found = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%d %f %f %f %f %s", index, ratio, quiescent, dark, trip, extra) != 5)
                $fatal(1, "channel_model: %s:%0d does not parse: %s", path, number, line);
            if (index == COLUMN) begin
                half_ratio = ratio;
                quiescent_ua = quiescent;
                dark_error_ua = dark;
                comparator_trip_mv = trip;
                found = found + 1;
            end
        end
        $fclose(file);
        if (found != 1)
            $fatal(1, "channel_model: %s holds column %0d %0d times", path, COLUMN, found);
    endtask

    // Poles of natural frequency w0 and quality Q, matched at the step:
    // z = exp(s * STEP_NS), for two real poles or a complex pair.
    task automatic derive;
        real omega, decay, spread, ringing;
        if (gain <= 0.0 || half_ratio <= 0.0 || quiescent_ua <= 0.0 || pole_natural_mhz <= 0.0 ||
                pole_quality <= 0.0 || dac_lsb_ua <= 0.0 || load_kohm <= 0.0)
            $fatal(1, "channel_model: a gain, current, pole, LSB or load is not positive");
        gain_up = 2.0 * gain * half_ratio / (1.0 + half_ratio);
        gain_down = 2.0 * gain / (1.0 + half_ratio);
        omega = 2.0 * PI * pole_natural_mhz * 1.0e-3;
        decay = omega / (2.0 * pole_quality);
        if (pole_quality <= 0.5) begin
            spread = decay * $sqrt(1.0 - 4.0 * pole_quality * pole_quality);
            feedback_1 = $exp(-(decay - spread) * STEP_NS) + $exp(-(decay + spread) * STEP_NS);
        end else begin
            ringing = omega * $sqrt(1.0 - 1.0 / (4.0 * pole_quality * pole_quality));
            feedback_1 = 2.0 * $exp(-decay * STEP_NS) * $cos(ringing * STEP_NS);
        end
        feedback_2 = $exp(-2.0 * decay * STEP_NS);
    endtask

    // AMPLIFIER
    // The input devices split the input between the halves with a constant
    // product of their branch currents (class AB, near weak inversion), and
    // each half multiplies its branch by its own mirror gain.
    function automatic real amplifier_ua(input real column_ua, input logic calibrating);
        real input_ua, sum_ua, upper_ua, lower_ua;
        input_ua = calibrating ? column_ua : column_ua - dark_error_ua;
        sum_ua = $sqrt(input_ua * input_ua + 4.0 * quiescent_ua * quiescent_ua);
        upper_ua = 0.5 * (sum_ua + input_ua);
        lower_ua = 0.5 * (sum_ua - input_ua);
        return gain_up * upper_ua - gain_down * lower_ua + offset_residual_ua;
    endfunction

    // TRIM DAC
    // A code with unknown bits, before trim_sar leaves reset, drives no current.
    function automatic real dac_ua(input logic [5:0] value);
        if ($isunknown(value))
            return 0.0;
        return dac_lsb_ua * (value - 31.5) + dac_deviation_ua[value];
    endfunction

    // TWO-POLE RESPONSE
    // The DAC and the sink act on out directly, after the amplifier's poles.
    // The static parts are evaluated again only when their inputs change.
    initial begin
        cmp = 1'b0;
        i_load_ua = 0.0;
        read_parameters();
        if (COLUMN >= 0)
            read_column();
        derive();

        column_before_ua = i_column_ua;
        cal_before = cal;
        code_before = code;
        amplifier_now_ua = amplifier_ua(i_column_ua, cal === 1'b1);
        trim_ua = dac_ua(code);
        response_ua = amplifier_now_ua;
        response_before_ua = amplifier_now_ua;
        forever begin
            if (code !== code_before) begin
                code_before = code;
                trim_ua = dac_ua(code);
            end
            i_load_ua = response_ua + trim_ua - (cal === 1'b1 ? comparator_sink_ua : 0.0);
            #(STEP_NS);
            response_next_ua = feedback_1 * response_ua - feedback_2 * response_before_ua +
                               (1.0 - feedback_1 + feedback_2) * amplifier_now_ua;
            response_before_ua = response_ua;
            response_ua = response_next_ua;
            if (i_column_ua != column_before_ua || cal !== cal_before) begin
                column_before_ua = i_column_ua;
                cal_before = cal;
                amplifier_now_ua = amplifier_ua(i_column_ua, cal === 1'b1);
            end
        end
    end

    // COMPARATOR
    // Read mode holds the latch low.
    always @(posedge strobe or negedge cal) begin
        if (cal !== 1'b1)
            cmp <= 1'b0;
        else
            cmp <= i_load_ua * load_kohm > comparator_trip_mv;
    end

endmodule
