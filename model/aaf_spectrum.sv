// ----------------------------------------------------------------------------
// aaf_spectrum.sv       Model output sampled at the converter's rate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Writes one "time vout" line per converter sample to +out=FILE. The
// stimulus changes and the samples are read half a step away from the
// model's own updates, so neither races the model's always block.

module aaf_spectrum;

    localparam real    STEP_NS      = 10.0;
    localparam real    SETTLE_S     = 3e-3;
    localparam longint SAMPLE_STEPS = 500;
    localparam real    PI           = 3.141592653589793;

    real  vin;
    real  vout;
    logic rng;
    logic pd;

    aaf_model #(.STEP_NS(STEP_NS)) model (
        .vin  (vin),
        .rng  (rng),
        .pd   (pd),
        .vout (vout)
    );

    // ---------------------------------------------------------------- arguments
    string  out_path;
    int     range;
    real    frequency;
    real    amplitude;
    longint points;
    int     out;

    initial begin
        if (!$value$plusargs("range=%d", range) || !$value$plusargs("freq=%f", frequency)
            || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("points=%d", points)
            || !$value$plusargs("out=%s", out_path))
            $fatal(1, "aaf_spectrum: +range=0|1 +freq=HZ +amplitude=V +points=N +out=FILE are needed");
        if (range != 0 && range != 1)
            $fatal(1, "aaf_spectrum: +range=%0d, 0 or 1 expected", range);
        if (frequency <= 0.0 || amplitude <= 0.0 || points <= 0)
            $fatal(1, "aaf_spectrum: frequency, amplitude and points must be positive");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "aaf_spectrum: cannot write %s", out_path);
    end

    // ---------------------------------------------------------------- run
    longint settle_steps;
    longint total_steps;
    longint count;
    real    t;
    real    cycles;

    initial begin
        pd  = 1'b1;
        rng = 1'b0;
        vin = 0.0;
        #(STEP_NS / 2);
        rng = (range == 1) ? 1'b1 : 1'b0;
        #(2 * STEP_NS);
        pd = 1'b0;

        settle_steps = longint'($ceil(SETTLE_S / (STEP_NS * 1e-9) / SAMPLE_STEPS)) * SAMPLE_STEPS;
        total_steps  = settle_steps + points * SAMPLE_STEPS;
        count        = 0;

        // The phase is reduced to whole cycles first, so a long record
        // keeps its tone on one bin to double precision.
        for (longint n = 0; n < total_steps; n++) begin
            t      = n * STEP_NS * 1e-9;
            cycles = frequency * t;
            vin    = amplitude * $sin(2.0 * PI * (cycles - $floor(cycles)));
            #(STEP_NS);
            if (n >= settle_steps && (n - settle_steps) % SAMPLE_STEPS == 0) begin
                $fdisplay(out, "%.9e %.17e", (n - settle_steps) * STEP_NS * 1e-9, vout);
                count = count + 1;
            end
        end

        $fclose(out);
        if (count != points)
            $fatal(1, "aaf_spectrum: %0d samples written, %0d asked", count, points);
        $finish;
    end

endmodule
