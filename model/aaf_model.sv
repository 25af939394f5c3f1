// ----------------------------------------------------------------------------
// aaf_model.sv          Real-number model of the leapfrog filter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every voltage is differential (p minus n). Integrator k has its virtual
// ground e[k] and its output y[k]; vout is y[2]. Index 0 of a range array is
// the 10 kHz range (rng low), index 1 the 40 kHz range.
//
// The state is advanced by fourth-order Runge-Kutta at a fixed STEP_NS. The
// fastest mode is each op-amp loop at about its unity-gain frequency (up to
// 9 MHz, 5.7e7 1/s); 10 ns keeps its product with the step near 0.6, where
// the method is accurate to a part in 1e4 and far from its stability limit
// of 2.8, while a 40 kHz signal moves 2.5 mrad a step.
//
// The model is linear up to its output limits. It has no slew rate,
// distortion, flicker noise, common mode, supply or bias dynamics, or charge
// from the range switches, and its op-amps start at once on pd release.

module aaf_model #(
    parameter real   STEP_NS = 10.0,
    parameter string PARAMS  = ""
) (
    input  real  vin,
    input  logic rng,
    input  logic pd,
    output real  vout
);

    // ---------------------------------------------------------------- parameters
    // Read from a file of "name value" lines, written by the model bench
    // from block simulations at one corner.

    real r_source;                  // source resistance per side
    real r_in, r_11, r_12;          // INT1 input chains
    real r_21, r_23;                // INT2 input chains
    real r_32, r_33;                // INT3 input chains
    real c_int   [3][2];            // integrating capacitance in place
    real c_13    [2];               // coupling y3 into INT1
    real c_31    [2];               // coupling y1 into INT3
    real c_par   [3][2];            // virtual-ground capacitance per side
    real a0      [3][2];            // op-amp gain at DC with its real load
    real gbw     [3][2];            // op-amp gain-bandwidth, Hz
    real vos     [3];               // op-amp input offset
    real vos_sigma;                 // spread of that offset over mismatch
    real noise   [3][2];            // white noise at the main input, V/rtHz
    real y_max   [3];               // output limits
    real y_min   [3];
    real hold_e  [3][2];            // power-down state per volt of input
    real hold_y  [3][2];

    string path;

    function automatic void assign_param(string name, real value);
        case (name)
            "r_source":   r_source   = value;
            "r_in":       r_in       = value;
            "r_11":       r_11       = value;
            "r_12":       r_12       = value;
            "r_21":       r_21       = value;
            "r_23":       r_23       = value;
            "r_32":       r_32       = value;
            "r_33":       r_33       = value;
            "c_int1_10k": c_int[0][0] = value;
            "c_int1_40k": c_int[0][1] = value;
            "c_int2_10k": c_int[1][0] = value;
            "c_int2_40k": c_int[1][1] = value;
            "c_int3_10k": c_int[2][0] = value;
            "c_int3_40k": c_int[2][1] = value;
            "c_13_10k":   c_13[0]    = value;
            "c_13_40k":   c_13[1]    = value;
            "c_31_10k":   c_31[0]    = value;
            "c_31_40k":   c_31[1]    = value;
            "c_par1_10k": c_par[0][0] = value;
            "c_par1_40k": c_par[0][1] = value;
            "c_par2_10k": c_par[1][0] = value;
            "c_par2_40k": c_par[1][1] = value;
            "c_par3_10k": c_par[2][0] = value;
            "c_par3_40k": c_par[2][1] = value;
            "a0_1_10k":   a0[0][0]   = value;
            "a0_1_40k":   a0[0][1]   = value;
            "a0_2_10k":   a0[1][0]   = value;
            "a0_2_40k":   a0[1][1]   = value;
            "a0_3_10k":   a0[2][0]   = value;
            "a0_3_40k":   a0[2][1]   = value;
            "gbw_1_10k":  gbw[0][0]  = value;
            "gbw_1_40k":  gbw[0][1]  = value;
            "gbw_2_10k":  gbw[1][0]  = value;
            "gbw_2_40k":  gbw[1][1]  = value;
            "gbw_3_10k":  gbw[2][0]  = value;
            "gbw_3_40k":  gbw[2][1]  = value;
            "vos_1":      vos[0]     = value;
            "vos_2":      vos[1]     = value;
            "vos_3":      vos[2]     = value;
            "vos_sigma":  vos_sigma  = value;
            "noise_1_10k": noise[0][0] = value;
            "noise_1_40k": noise[0][1] = value;
            "noise_2_10k": noise[1][0] = value;
            "noise_2_40k": noise[1][1] = value;
            "noise_3_10k": noise[2][0] = value;
            "noise_3_40k": noise[2][1] = value;
            "y_max_1":    y_max[0]    = value;
            "y_min_1":    y_min[0]    = value;
            "y_max_2":    y_max[1]    = value;
            "y_min_2":    y_min[1]    = value;
            "y_max_3":    y_max[2]    = value;
            "y_min_3":    y_min[2]    = value;
            "hold_e1_10k": hold_e[0][0] = value;
            "hold_y1_10k": hold_y[0][0] = value;
            "hold_e1_40k": hold_e[0][1] = value;
            "hold_y1_40k": hold_y[0][1] = value;
            "hold_e2_10k": hold_e[1][0] = value;
            "hold_y2_10k": hold_y[1][0] = value;
            "hold_e2_40k": hold_e[1][1] = value;
            "hold_y2_40k": hold_y[1][1] = value;
            "hold_e3_10k": hold_e[2][0] = value;
            "hold_y3_10k": hold_y[2][0] = value;
            "hold_e3_40k": hold_e[2][1] = value;
            "hold_y3_40k": hold_y[2][1] = value;
            default:      $fatal(1, "aaf_model: %s: unknown parameter %s", path, name);
        endcase
    endfunction

    localparam int PARAM_COUNT = 64;

    task automatic load_params();
        int    file;
        int    count;
        int    number;
        string line;
        string name;
        real   value;

        path = PARAMS;
        if (path == "" && !$value$plusargs("aaf_params=%s", path))
            $fatal(1, "aaf_model: no parameter file (+aaf_params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aaf_model: cannot open %s", path);

        // Lines starting with # are comments
        count  = 0;
        number = 0;
        while ($fgets(line, file) != 0) begin
            number = number + 1;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "aaf_model: %s: unreadable line %0d", path, number);
            assign_param(name, value);
            count = count + 1;
        end
        $fclose(file);
        if (count != PARAM_COUNT)
            $fatal(1, "aaf_model: %s holds %0d values, %0d expected", path, count, PARAM_COUNT);
        for (int k = 0; k < 3; k++)
            if (y_max[k] <= 0.0 || y_min[k] >= 0.0)
                $fatal(1, "aaf_model: %s: output limits of op-amp %0d do not span zero", path, k + 1);
        if (vos_sigma < 0.0)
            $fatal(1, "aaf_model: %s: negative offset spread", path);
    endtask

    // ---------------------------------------------------------------- run-time options
    // +aaf_noise=0        no noise (default on)
    // +aaf_seed=N         noise seed, and each op-amp's offset drawn from
    //                     vos_sigma in place of the file's vos_K
    // +aaf_vosK_sigma=X   offset of op-amp K (1 to 3) at X times vos_sigma
    // +aaf_vosK_mv=X      offset of op-amp K in mV, for example a mismatch
    //                     sample's
    // Later lines of this list override earlier ones.

    bit              noise_on;
    longint unsigned noise_state;

    // A plusarg that is present must read as a number, so a typing slip
    // stops the run in place of falling back to the file's value. The text
    // is checked by hand, because $sscanf under Verilator takes a leading
    // number and ignores the rest.
    function automatic bit is_number(string text, bit whole);
        int  at;
        int  digits;
        bit  point;

        at     = 0;
        digits = 0;
        point  = 1'b0;
        if (at < text.len() && (text[at] == "+" || text[at] == "-"))
            at++;
        for (; at < text.len(); at++) begin
            if (text[at] >= "0" && text[at] <= "9")
                digits++;
            else if (text[at] == "." && !point && !whole)
                point = 1'b1;
            else
                break;
        end
        if (digits == 0)
            return 1'b0;
        if (at < text.len() && !whole && (text[at] == "e" || text[at] == "E")) begin
            at++;
            if (at < text.len() && (text[at] == "+" || text[at] == "-"))
                at++;
            digits = 0;
            for (; at < text.len() && text[at] >= "0" && text[at] <= "9"; at++)
                digits++;
            if (digits == 0)
                return 1'b0;
        end
        return at == text.len();
    endfunction

    function automatic bit option_real(string name, output real value);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            return 1'b0;
        if (!is_number(text, 1'b0))
            $fatal(1, "aaf_model: +%s=%s is not a number", name, text);
        void'($sscanf(text, "%f", value));
        return 1'b1;
    endfunction

    function automatic bit option_int(string name, output longint value);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            return 1'b0;
        if (!is_number(text, 1'b1))
            $fatal(1, "aaf_model: +%s=%s is not a whole number", name, text);
        void'($sscanf(text, "%d", value));
        return 1'b1;
    endfunction

    task automatic load_options();
        longint flag;
        longint seed;
        real    value;
        bit     drawn;

        noise_on = 1'b1;
        if (option_int("aaf_noise", flag))
            noise_on = (flag != 0);
        seed  = 1;
        drawn = option_int("aaf_seed", seed);
        noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);

        if (drawn)
            for (int k = 0; k < 3; k++)
                vos[k] = vos_sigma * gaussian();
        for (int k = 0; k < 3; k++) begin
            if (option_real($sformatf("aaf_vos%0d_sigma", k + 1), value))
                vos[k] = value * vos_sigma;
            if (option_real($sformatf("aaf_vos%0d_mv", k + 1), value))
                vos[k] = 1e-3 * value;
        end
        $display("aaf_model: offsets %.6f %.6f %.6f mV", 1e3 * vos[0], 1e3 * vos[1], 1e3 * vos[2]);
    endtask

    // ---------------------------------------------------------------- noise source
    // xorshift64* for uniform draws and Box-Muller for Gaussian ones, so a
    // seed gives the same sequence under every simulator.

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state >> 12);
        noise_state = noise_state ^ (noise_state << 25);
        noise_state = noise_state ^ (noise_state >> 27);
        return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Both draws are taken in order ahead of the formula, since C++ leaves
    // the order of two calls in one expression open.
    function automatic real gaussian();
        real radius;
        real angle;

        radius = uniform();
        angle  = uniform();
        return $sqrt(-2.0 * $ln(radius)) * $cos(2.0 * 3.141592653589793 * angle);
    endfunction

    // ---------------------------------------------------------------- state equations

    real e        [3];
    real y        [3];
    real noise_in [3];
    int  range;

    // Op-amp k holds y = A e with one pole: dy/dt = wp (a0 (e - vos) - y),
    // and its output stops at y_min and y_max. Each virtual ground sums its
    // input currents, the integrating capacitor from the output, the coupling
    // capacitor from the far output and its own capacitance to ground:
    //   (c_int + c_cpl + c_par) de/dt = sum g (s - e) - c_int dy/dt + c_cpl dc/dt
    // A crossed pair at the top level enters as s = -y. Each block's noise,
    // noise_in[k], is a voltage in series with its main input.
    task automatic slopes(input real vin_now, input real e_now[3], input real y_now[3],
                          output real de[3], output real dy[3]);
        real wp;
        real sum1, sum2, sum3;

        for (int k = 0; k < 3; k++) begin
            wp = 2.0 * 3.141592653589793 * gbw[k][range] / a0[k][range];
            dy[k] = wp * (a0[k][range] * (e_now[k] - vos[k]) - y_now[k]);
            if ((y_now[k] >= y_max[k] && dy[k] > 0.0) || (y_now[k] <= y_min[k] && dy[k] < 0.0))
                dy[k] = 0.0;
        end

        sum1 = 1.0 / (r_in + r_source) * (vin_now + noise_in[0] - e_now[0])
             + 1.0 / r_11 * (-y_now[0] - e_now[0])
             + 1.0 / r_12 * (-y_now[1] - e_now[0]);
        sum2 = 1.0 / r_21 * (y_now[0] + noise_in[1] - e_now[1])
             + 1.0 / r_23 * (-y_now[2] - e_now[1]);
        sum3 = 1.0 / r_32 * (y_now[1] + noise_in[2] - e_now[2])
             + 1.0 / r_33 * (-y_now[2] - e_now[2]);

        de[0] = (sum1 - c_int[0][range] * dy[0] + c_13[range] * dy[2])
              / (c_int[0][range] + c_13[range] + c_par[0][range]);
        de[1] = (sum2 - c_int[1][range] * dy[1])
              / (c_int[1][range] + c_par[1][range]);
        de[2] = (sum3 - c_int[2][range] * dy[2] + c_31[range] * dy[0])
              / (c_int[2][range] + c_31[range] + c_par[2][range]);
    endtask

    task automatic step(input real vin_now, input real h);
        real e1[3], y1[3], e2[3], y2[3], e3[3], y3[3], e4[3], y4[3];
        real et[3], yt[3];

        // Noise held over the step, one-sided density to a variance of S / 2h
        for (int k = 0; k < 3; k++)
            noise_in[k] = noise_on ? noise[k][range] * $sqrt(0.5 / h) * gaussian() : 0.0;

        slopes(vin_now, e, y, e1, y1);
        for (int k = 0; k < 3; k++) begin
            et[k] = e[k] + 0.5 * h * e1[k];
            yt[k] = y[k] + 0.5 * h * y1[k];
        end
        slopes(vin_now, et, yt, e2, y2);
        for (int k = 0; k < 3; k++) begin
            et[k] = e[k] + 0.5 * h * e2[k];
            yt[k] = y[k] + 0.5 * h * y2[k];
        end
        slopes(vin_now, et, yt, e3, y3);
        for (int k = 0; k < 3; k++) begin
            et[k] = e[k] + h * e3[k];
            yt[k] = y[k] + h * y3[k];
        end
        slopes(vin_now, et, yt, e4, y4);
        for (int k = 0; k < 3; k++) begin
            e[k] = e[k] + h / 6.0 * (e1[k] + 2.0 * e2[k] + 2.0 * e3[k] + e4[k]);
            y[k] = y[k] + h / 6.0 * (y1[k] + 2.0 * y2[k] + 2.0 * y3[k] + y4[k]);
            y[k] = (y[k] > y_max[k]) ? y_max[k] : (y[k] < y_min[k]) ? y_min[k] : y[k];
        end
    endtask

    // ---------------------------------------------------------------- range change
    // Groups that join hold no charge, and groups that leave take theirs,
    // so the charge of the groups kept stays on each virtual ground while
    // the op-amp outputs cannot jump. The op-amps then restore the virtual
    // grounds, which leaves each state at the kept share (a quarter when the
    // 10 kHz groups join).
    task automatic change_range(input int next);
        real kept_13, kept_31;
        real kept [3];
        real charge;

        for (int k = 0; k < 3; k++)
            kept[k] = (c_int[k][next] < c_int[k][range]) ? c_int[k][next] : c_int[k][range];
        kept_13 = (c_13[next] < c_13[range]) ? c_13[next] : c_13[range];
        kept_31 = (c_31[next] < c_31[range]) ? c_31[next] : c_31[range];

        charge = kept[0] * (e[0] + y[0]) + kept_13 * (e[0] - y[2]) + c_par[0][range] * e[0];
        e[0] = (charge - c_int[0][next] * y[0] + c_13[next] * y[2])
             / (c_int[0][next] + c_13[next] + c_par[0][next]);

        charge = kept[1] * (e[1] + y[1]) + c_par[1][range] * e[1];
        e[1] = (charge - c_int[1][next] * y[1]) / (c_int[1][next] + c_par[1][next]);

        charge = kept[2] * (e[2] + y[2]) + kept_31 * (e[2] - y[0]) + c_par[2][range] * e[2];
        e[2] = (charge - c_int[2][next] * y[2] + c_31[next] * y[0])
             / (c_int[2][next] + c_31[next] + c_par[2][next]);

        range = next;
    endtask

    // ---------------------------------------------------------------- time loop
    // In power-down the op-amps are off and the resistor network holds each
    // node at a fixed share of the input, measured on transistors. The
    // states follow the input at once, which is exact after a long
    // power-down and only approximate for a pulse shorter than the network's
    // time constant.

    task automatic hold(input real vin_now);
        for (int k = 0; k < 3; k++) begin
            e[k] = hold_e[k][range] * vin_now;
            y[k] = hold_y[k][range] * vin_now;
        end
    endtask

    initial begin
        load_params();
        load_options();
        for (int k = 0; k < 3; k++) begin
            e[k]     = 0.0;
            y[k]     = 0.0;
            noise_in[k] = 0.0;
        end
        range = (rng === 1'b1) ? 1 : 0;
        vout  = 0.0;
    end

    always #(STEP_NS) begin
        if (pd !== 1'b0) begin
            range = (rng === 1'b1) ? 1 : 0;
            hold(vin);
        end else begin
            if (((rng === 1'b1) ? 1 : 0) != range)
                change_range((rng === 1'b1) ? 1 : 0);
            step(vin, STEP_NS * 1e-9);
        end
        vout = y[2];
    end

endmodule
