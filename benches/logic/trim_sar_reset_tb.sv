`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 100.0;
    localparam integer RESET_CYCLES = 4;
    localparam integer AFTER_CYCLES = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       cal;
    logic       strobe;
    logic       done;
    logic [5:0] code;

    logic [8:0] unknown = '0;    // per output bit, unknown at any sample
    integer     samples = 0;

    always #(PERIOD / 2) clk = ~clk;

    trim_sar sar (.clk, .rst_n, .start, .cmp, .cal, .strobe, .done, .code);

    task automatic sample();
        logic [8:0] outputs;
        outputs = {cal, strobe, done, code};
        for (int k = 0; k < 9; k++) begin
            if ($isunknown(outputs[k])) unknown[k] = 1'b1;
        end
        samples++;
    endtask

    // An asynchronous reset that is low from time 0 never fires in
    // simulation, so rst_n starts high and falls after one time step.
    initial begin
        #1 rst_n = 1'b0;
        #1 sample();

        repeat (RESET_CYCLES) begin
            @(posedge clk) #1 sample();
            @(negedge clk) #1 sample();
        end

        #(PERIOD / 4) rst_n = 1'b1;
        repeat (AFTER_CYCLES) begin
            @(posedge clk) #1 sample();
            @(negedge clk) #1 sample();
        end

        $display("reset test: %0d samples of 9 output bits, unknown bits %b (cal strobe done code)",
                 samples, unknown);
        $display("reset_unknowns %0d", $countones(unknown));
        $finish;
    end

endmodule
