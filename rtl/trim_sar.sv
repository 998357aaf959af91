// Successive-approximation search of the 6-bit offset trim code.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       cal,
    output logic       strobe,
    output logic       done,
    output logic [5:0] code
);

    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [4:0] TRIAL_FIRST = 5'd4;
    localparam logic [4:0] TRIAL_LAST = 5'd14;

    logic [1:0] reset_sync;    // release of rst_n, two flops
    logic       reset_n;       // asserted with rst_n, released on clk
    logic       start_seen;    // start at the previous edge
    logic       busy;
    logic [4:0] step;          // edges since launch
    logic [5:0] trial;         // bit under test, one-hot
    logic       strobe_enable;

    // start is sampled without a synchroniser, so it must come from the clk domain.
    wire launch = start && !start_seen;
    wire decide = busy && step[0] && step > TRIAL_FIRST;
    wire strobe_next = busy && !step[0] && step >= TRIAL_FIRST && step <= TRIAL_LAST;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // SEARCH
    // start_seen leaves reset high, so a start that is already high when
    // reset ends must fall and rise again before it launches a calibration.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_seen <= 1'b1;
            busy <= 1'b0;
            step <= '0;
            trial <= '0;
            code <= MIDSCALE;
            cal <= 1'b0;
            done <= 1'b0;
        end else begin
            start_seen <= start;
            if (launch) begin
                busy <= 1'b1;
                step <= '0;
                trial <= MIDSCALE;
                code <= MIDSCALE;
                cal <= 1'b1;
                done <= 1'b0;
            end else if (busy) begin
                step <= step + 1'b1;
                if (decide) begin
                    code <= (cmp ? code & ~trial : code) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        busy <= 1'b0;
                        cal <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

    // STROBE
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) strobe_enable <= 1'b0;
        else strobe_enable <= strobe_next;
    end

    // rst_n gates strobe as well, because in simulation the enable flop is
    // unknown until the first clock edge of a reset that is low from time 0.
    assign strobe = clk & strobe_enable & rst_n;

endmodule
