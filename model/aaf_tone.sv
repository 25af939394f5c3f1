// ----------------------------------------------------------------------------
// aaf_tone.sv           Tone gains of the model, for its bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Reads "range frequency" lines from +tones=FILE and writes "range frequency
// gain_db phase_deg" lines to +out=FILE. Each tone starts from power-down
// with no input, runs SETTLE_TAU of the slowest pole's time constant and is
// then correlated over whole periods. +offset=FILE adds each range's output
// with no input, and +release=FILE each range's output after a long
// power-down with RELEASE_INPUT held.

module aaf_tone;

    localparam real STEP_NS    = 10.0;
    localparam real AMPLITUDE  = 0.5;
    localparam real SETTLE_TAU = 14.0;
    localparam real WINDOW_S   = 200e-6;
    localparam real PI         = 3.141592653589793;

    // Slowest pole of the prototype, 0.315 wp, with 30% for slow passives
    localparam real TAU_10K = 1.3 * 50.56e-6;
    localparam real TAU_40K = 1.3 * 12.64e-6;

    // Power-down release, as the startup bench runs it on transistors
    localparam real    RELEASE_INPUT = 0.5;
    localparam real    RELEASE_AT_S  = 20e-6;
    localparam real    RELEASE_S     = 700e-6;
    localparam longint RECORD_STEPS  = 20;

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

    // ---------------------------------------------------------------- one tone
    task automatic measure(input int range, input real frequency,
                           output real gain_db, output real phase_deg);
        real    settle;
        int     periods;
        longint settle_steps;
        longint window_steps;
        real    t;
        real    sum_sin;
        real    sum_cos;
        real    amplitude;

        settle       = SETTLE_TAU * ((range == 1) ? TAU_40K : TAU_10K);
        periods      = int'($ceil(WINDOW_S * frequency));
        settle_steps = longint'($ceil(settle / (STEP_NS * 1e-9)));
        window_steps = longint'($ceil(periods / frequency / (STEP_NS * 1e-9)));

        pd  = 1'b1;
        rng = (range == 1) ? 1'b1 : 1'b0;
        vin = 0.0;
        #(2 * STEP_NS);
        pd = 1'b0;

        sum_sin = 0.0;
        sum_cos = 0.0;
        for (longint n = 0; n < settle_steps + window_steps; n++) begin
            t   = n * STEP_NS * 1e-9;
            vin = AMPLITUDE * $sin(2.0 * PI * frequency * t);
            #(STEP_NS);
            if (n >= settle_steps) begin
                sum_sin += vout * $sin(2.0 * PI * frequency * t);
                sum_cos += vout * $cos(2.0 * PI * frequency * t);
            end
        end

        // Correlation over whole periods, with the model one step behind
        sum_sin = 2.0 * sum_sin / window_steps;
        sum_cos = 2.0 * sum_cos / window_steps;
        amplitude = $sqrt(sum_sin * sum_sin + sum_cos * sum_cos);
        gain_db   = 20.0 * $log10(amplitude / AMPLITUDE);
        phase_deg = 180.0 / PI * $atan2(sum_cos, sum_sin);
    endtask

    // ---------------------------------------------------------------- offset
    task automatic measure_offset(input int range, output real level);
        longint settle_steps;

        settle_steps = longint'($ceil(2.0 * SETTLE_TAU * ((range == 1) ? TAU_40K : TAU_10K)
                                      / (STEP_NS * 1e-9)));
        pd  = 1'b1;
        rng = (range == 1) ? 1'b1 : 1'b0;
        vin = 0.0;
        #(2 * STEP_NS);
        pd = 1'b0;
        for (longint n = 0; n < settle_steps; n++)
            #(STEP_NS);
        level = vout;
    endtask

    // ---------------------------------------------------------------- power-down release
    task automatic record_release(input int range, input int file);
        longint steps;

        steps = longint'($ceil(RELEASE_S / (STEP_NS * 1e-9)));
        pd  = 1'b1;
        rng = (range == 1) ? 1'b1 : 1'b0;
        vin = RELEASE_INPUT;
        #(2 * STEP_NS);
        for (longint n = 0; n < steps; n++) begin
            if (n == longint'($ceil(RELEASE_AT_S / (STEP_NS * 1e-9))))
                pd = 1'b0;
            if (n % RECORD_STEPS == 0)
                $fdisplay(file, "%0d %.9e %.12e", range, n * STEP_NS * 1e-9, vout);
            #(STEP_NS);
        end
    endtask

    // ---------------------------------------------------------------- tone list
    string tones_path;
    string out_path;
    string extra_path;
    int    tones;
    int    out;
    int    found;
    int    range;
    real   frequency;
    real   gain_db;
    real   phase_deg;
    real   level;
    int    count;

    initial begin
        if (!$value$plusargs("tones=%s", tones_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "aaf_tone: +tones=FILE and +out=FILE are needed");
        tones = $fopen(tones_path, "r");
        if (tones == 0)
            $fatal(1, "aaf_tone: cannot open %s", tones_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "aaf_tone: cannot write %s", out_path);

        count = 0;
        found = $fscanf(tones, "%d %f\n", range, frequency);
        while (found == 2) begin
            if ((range != 0 && range != 1) || frequency <= 0.0)
                $fatal(1, "aaf_tone: %s: bad tone %0d %g", tones_path, range, frequency);
            measure(range, frequency, gain_db, phase_deg);
            $fdisplay(out, "%0d %.9e %.9f %.6f", range, frequency, gain_db, phase_deg);
            count = count + 1;
            found = $fscanf(tones, "%d %f\n", range, frequency);
        end
        if (found > 0 || !$feof(tones))
            $fatal(1, "aaf_tone: %s: unreadable line after %0d tones", tones_path, count);
        $fclose(tones);
        $fclose(out);
        if (count == 0)
            $fatal(1, "aaf_tone: %s holds no tones", tones_path);

        if ($value$plusargs("offset=%s", extra_path)) begin
            out = $fopen(extra_path, "w");
            if (out == 0)
                $fatal(1, "aaf_tone: cannot write %s", extra_path);
            for (int r = 0; r < 2; r++) begin
                measure_offset(r, level);
                $fdisplay(out, "%0d %.12e", r, level);
            end
            $fclose(out);
        end

        if ($value$plusargs("release=%s", extra_path)) begin
            out = $fopen(extra_path, "w");
            if (out == 0)
                $fatal(1, "aaf_tone: cannot write %s", extra_path);
            for (int r = 0; r < 2; r++)
                record_release(r, out);
            $fclose(out);
        end
        $finish;
    end

endmodule
