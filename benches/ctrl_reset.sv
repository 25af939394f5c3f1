// ----------------------------------------------------------------------------
// ctrl_reset.sv        Reset testbench of aaf_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset;

    localparam int PERIOD      = 1000;
    localparam int RESET_LONG  = 8;
    localparam int RUN_LENGTH  = 700;

    logic  clk = 1'b0;
    logic  rst_n;
    logic  pd_drive;
    logic  rng_drive;
    logic  inputs_driven = 1'b0;
    string phase = "reset";
    wire   pd;
    wire   rng;
    wire   ready;

    // Inputs start undriven (z) and then x, as from a pad before power-up
    assign pd  = inputs_driven ? pd_drive  : 1'bz;
    assign rng = inputs_driven ? rng_drive : 1'bz;

    aaf_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .rng   (rng),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ samples
    // Every sample and every change of ready is printed. An unknown value
    // is counted from the log, and a high one in reset is an error.
    always @(negedge clk)
        $display("sample %s %0d ready %b", phase, $time, ready);

    always @(ready)
        $display("sample %s %0d ready %b", phase, $time, ready);

    always @(negedge clk)
        if (phase == "reset" && ready === 1'b1)
            $display("error: ready is high in reset at %0d", $time);

    // ------------------------------------------------------------ sequence
    initial begin
        rst_n = 1'b0;
        #1 $display("sample %s %0d ready %b", phase, $time, ready);

        repeat (2) @(posedge clk);
        inputs_driven = 1'b1;
        pd_drive  = 1'bx;
        rng_drive = 1'bx;

        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        pd_drive  = 1'b0;
        rng_drive = 1'b1;

        repeat (RESET_LONG) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        phase = "run";
        repeat (RUN_LENGTH) @(posedge clk);

        // Second reset with ready high and the clock running
        #(PERIOD / 4);
        rst_n = 1'b0;
        phase = "reset";
        repeat (RESET_LONG) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        phase = "run";
        repeat (RUN_LENGTH) @(posedge clk);

        $display("end of test");
        $finish;
    end

endmodule
