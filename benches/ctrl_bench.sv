// ----------------------------------------------------------------------------
// ctrl_bench.sv         Self-checking testbench of aaf_ctrl with the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The filter model is compared with two copies that never leave one range,
// and ready must stay low whenever the output is further than half an LSB
// from the copy of its present range.

module ctrl_bench;

    localparam real PI         = 3.141592653589793;
    localparam real AMPLITUDE  = 0.5;
    localparam real TONE_HZ    = 1000.0;
    localparam real TOLERANCE  = 1.0 / 2048.0;   // half an LSB at 1 V full scale
    localparam real WATCH_NS   = 100.0;
    localparam real WARMUP_NS  = 3.0e6;
    localparam real HOLD_NS    = 100.0e3;
    localparam real MARGIN     = 1.2;

    // Stated delay: the count and up to three clocks of synchronisers
    localparam int  COUNT_10K  = 600;
    localparam int  COUNT_40K  = 160;
    localparam int  LATENCY    = 4;

    // ---------------------------------------------------------------- stimulus
    real  clk_ns;
    logic clk;
    logic clk_run;
    logic rst_n;
    logic pd;
    logic rng;
    logic ready;
    real  vin;
    real  vout;
    real  settled_10k;
    real  settled_40k;

    aaf_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .rng   (rng),
        .ready (ready)
    );

    aaf_model filter (
        .vin  (vin),
        .rng  (rng),
        .pd   (pd),
        .vout (vout)
    );

    aaf_model reference_10k (
        .vin  (vin),
        .rng  (1'b0),
        .pd   (1'b0),
        .vout (settled_10k)
    );

    aaf_model reference_40k (
        .vin  (vin),
        .rng  (1'b1),
        .pd   (1'b0),
        .vout (settled_40k)
    );

    initial begin
        clk     = 1'b0;
        clk_run = 1'b1;
        vin     = 0.0;
    end

    // A stopped clock rests low
    always begin
        #(clk_ns / 2.0);
        clk = clk_run ? !clk : 1'b0;
    end

    always #10 vin = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);

    // ---------------------------------------------------------------- bookkeeping
    int    checks;
    int    failures;
    int    violations;
    real   worst_error;
    real   event_ns;
    real   unsettled_ns;
    string case_name;

    task automatic check(input bit pass, input string what);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / 1e3);
        end
    endtask

    // Ready must never be high while the output is unsettled. The watch
    // runs a quarter nanosecond off the events, so that a new rng and the
    // ready it clears are seen together.
    initial begin
        #0.25;
        forever begin
            #(WATCH_NS);
            watch();
        end
    end

    function automatic real output_error();
        real error;
        error = (rng === 1'b1) ? vout - settled_40k : vout - settled_10k;
        return (error < 0.0) ? -error : error;
    endfunction

    task automatic watch();
        real error;
        error = output_error();
        if (error > TOLERANCE)
            unsettled_ns = $realtime;
        if (ready === 1'b1 && error > TOLERANCE) begin
            violations = violations + 1;
            if (error > worst_error)
                worst_error = error;
        end
        if (ready !== 1'b0 && ready !== 1'b1)
            violations = violations + 1;
    endtask

    // ---------------------------------------------------------------- settling margin
    // Every event that restarts the count also disturbs the output, except
    // a reset release, after which the output is often settled already.
    always @(rng or negedge pd or posedge rst_n)
        event_ns <= $realtime;

    // When ready rises, the output must be settled and must have been
    // settled since the delay divided by MARGIN.
    always @(posedge ready) begin
        real error;
        real settling;
        real delay;
        error    = output_error();
        settling = (unsettled_ns > event_ns) ? unsettled_ns - event_ns : 0.0;
        delay    = $realtime - event_ns;
        $display("ready %s: settled after %0.1f us of %0.1f us", case_name, settling / 1e3, delay / 1e3);
        check(error <= TOLERANCE, $sformatf("output %0.3f mV from settled when ready rose", 1e3 * error));
        check(MARGIN * settling <= delay,
              $sformatf("settled after %0.1f us, less than 20%% inside the %0.1f us delay",
                        settling / 1e3, delay / 1e3));
    end

    task automatic begin_case(input string name);
        case_name   = name;
        violations  = 0;
        worst_error = 0.0;
    endtask

    task automatic end_case();
        check(violations == 0, $sformatf("ready high on an unsettled output %0d times, worst %0.3f mV",
                                         violations, 1e3 * worst_error));
    endtask

    task automatic expect_low(input string what);
        #1;
        check(ready === 1'b0, {"ready not low at once after ", what});
    endtask

    // Waits for ready and holds it a while, which the watch covers
    task automatic expect_rise(input int cycles, input string what);
        real start;
        real limit;
        #1;
        start = $realtime;
        limit = (cycles + LATENCY) * clk_ns;
        while (ready !== 1'b1 && $realtime - start < limit)
            #(WATCH_NS);
        check(ready === 1'b1, $sformatf("ready not up %0.1f us after %s", limit / 1e3, what));
        #(HOLD_NS);
        check(ready === 1'b1, {"ready fell on its own after ", what});
    endtask

    // ---------------------------------------------------------------- cases
    task automatic run_cases();

        // Power-up in the 10 kHz range, after the references have settled
        begin_case("power-up");
        rst_n = 1'b0;
        pd    = 1'b1;
        rng   = 1'b0;
        #(WARMUP_NS);
        check(ready === 1'b0, "ready high in reset");
        rst_n = 1'b1;
        pd    = 1'b0;
        expect_rise(COUNT_10K, "power-up");
        end_case();

        begin_case("range up");
        rng = 1'b1;
        expect_low("rng rise");
        expect_rise(COUNT_40K, "rng rise");
        end_case();

        begin_case("range down");
        rng = 1'b0;
        expect_low("rng fall");
        expect_rise(COUNT_10K, "rng fall");
        end_case();

        begin_case("pd pulse");
        pd = 1'b1;
        expect_low("pd rise");
        #(5.0e3);
        pd = 1'b0;
        expect_rise(COUNT_10K, "pd release");
        end_case();

        // Range change while counting, both ways
        begin_case("range change mid-count");
        rng = 1'b1;
        expect_low("rng rise");
        #(60.0 * clk_ns);
        rng = 1'b0;
        expect_low("rng fall during the count");
        #(200.0 * clk_ns);
        rng = 1'b1;
        expect_low("rng rise during the count");
        expect_rise(COUNT_40K, "rng rise during the count");
        end_case();

        begin_case("pd during a count");
        rng = 1'b0;
        expect_low("rng fall");
        #(300.0 * clk_ns);
        pd = 1'b1;
        expect_low("pd rise during the count");
        #(3.0 * clk_ns);
        pd = 1'b0;
        expect_rise(COUNT_10K, "pd release during the count");
        end_case();

        // A glitch shorter than a clock disturbs the banks, so the count restarts
        begin_case("rng glitch");
        rng = 1'b1;
        expect_rise(COUNT_40K, "rng rise");
        #(0.4 * clk_ns);
        rng = 1'b0;
        expect_low("glitch start");
        #(0.3 * clk_ns);
        rng = 1'b1;
        #1;
        check(ready === 1'b0, "ready back at once after the glitch");
        expect_rise(COUNT_40K, "the glitch");
        end_case();

        begin_case("reset mid-count");
        rng = 1'b0;
        expect_low("rng fall");
        #(200.0 * clk_ns);
        rst_n = 1'b0;
        expect_low("reset");
        #(2.0 * clk_ns);
        rst_n = 1'b1;
        expect_rise(COUNT_10K, "reset release");
        end_case();

        // With the clock stopped, ready falls on the edge alone
        begin_case("clock stopped");
        clk_run = 1'b0;
        #(3.0 * clk_ns);
        rng = 1'b1;
        expect_low("rng rise with the clock stopped");
        #(50.0 * clk_ns);
        check(ready === 1'b0, "ready rose with the clock stopped");
        clk_run = 1'b1;
        expect_rise(COUNT_40K, "the clock restart");
        end_case();

        begin_case("power-up 40k");
        pd = 1'b1;
        expect_low("pd rise");
        #(20.0e3);
        pd = 1'b0;
        expect_rise(COUNT_40K, "pd release in the 40 kHz range");
        end_case();
    endtask

    // ---------------------------------------------------------------- run
    initial begin
        real clock_mhz;

        checks       = 0;
        failures     = 0;
        event_ns     = 0.0;
        unsettled_ns = 0.0;
        if (!$value$plusargs("clk_mhz=%f", clock_mhz) || clock_mhz <= 0.0)
            $fatal(1, "ctrl_bench: +clk_mhz=FREQUENCY is needed");
        clk_ns = 1e3 / clock_mhz;

        run_cases();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
