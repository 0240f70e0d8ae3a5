// Channel model testbench

`timescale 1ns / 1ps

module channel_tb;

    // Representative model figures
    localparam real GAIN = 22.4;
    localparam real POLE = 8.6e6;
    localparam real CIN = 528e-15;
    localparam real CSENSOR = 500e-15;
    localparam real FILTER_POLE = 1.0e4;
    localparam real OFFSET = 20e-6;
    localparam real RIPPLE = 1e-4;
    localparam real RIPPLE_PHASE = 0.3;
    localparam real CUBIC = -2.0;
    localparam real NOISE = 9e-9;
    localparam real OUTPUT_CM = 0.56;
    localparam real STEP = 1e-9;
    localparam integer SEED = 7;

    // Bench sensor and supplies
    localparam real C0 = 100e-15;
    localparam real CP = 300e-15;
    localparam real VM = 0.6;
    localparam real VCMI = 0.15;
    localparam real VDD = 1.8;
    localparam real VSS = 0.0;
    localparam real DCAP = 2e-15;
    localparam real PERIOD = 1e-6;
    localparam real PI = 3.14159265358979323846;

    // Direct sense-node drive: cubic amplitude gives 0.1 V at the amplifier input
    localparam real CUBIC_DRIVE = 0.1 * (CSENSOR + CIN) / CSENSOR;
    localparam real RAILS_DRIVE = 1.0;
    localparam real RAILS_VDD = 1.7;
    localparam real RAILS_VSS = 0.1;

    // Marks in steps of 1 ns
    localparam integer STEP_AT = 2500;          // dC step of the clean pair, a clk rise
    localparam integer WINDOW_START = 6500;     // 4 whole periods
    localparam integer WINDOW_END = 10500;
    localparam integer X_END = 300;             // reset instance: rst and clocks X or Z
    localparam integer RESET_END = 5300;        // reset instance: rst released
    localparam integer AFTER_START = 10500;     // reset instance: 4 whole periods
    localparam integer AFTER_END = 14500;
    localparam integer CUBIC_RESET_END = 200;
    localparam integer NOISE_COUNT = 16384;
    localparam integer SAME_COUNT = 1000;
    localparam integer LAST = 20000;

`define CHANNEL_FIGURES \
    .gain(GAIN), .pole(POLE), .cin(CIN), .csensor(CSENSOR), .filter_pole(FILTER_POLE), \
    .ripple(RIPPLE), .ripple_phase(RIPPLE_PHASE), .output_cm(OUTPUT_CM), .step(STEP)

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // Open-circuit sense-node voltage of the half-bridge
    function automatic real bridge(input real dcap, input real exc_a, input real exc_b);
        return ((C0 + dcap) * exc_a + (C0 - dcap) * exc_b) / (2.0 * C0 + CP);
    endfunction

    // Clock: 1 MHz, first rise at 0.5 us
    logic clk = 1'b0;
    wire  clkb = ~clk;
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    real vdd = VDD;
    real vss = VSS;
    real vm = VM;
    real vcmi = VCMI;
    logic rst_off = 1'b0;

    // Full figures, +dC and -dC, same seed
    real exc_a_fp, exc_b_fp, inp_fp, aoutp_fp, aoutn_fp, outp_fp, outn_fp;
    real exc_a_fn, exc_b_fn, inp_fn, aoutp_fn, aoutn_fn, outp_fn, outn_fn;
    assign inp_fp = bridge(DCAP, exc_a_fp, exc_b_fp);
    assign inp_fn = bridge(-DCAP, exc_a_fn, exc_b_fn);
    channel #(`CHANNEL_FIGURES, .offset(OFFSET), .cubic(CUBIC), .noise(NOISE), .seed(SEED))
        full_p (vdd, vss, clk, clkb, vm, vcmi, rst_off, exc_a_fp, exc_b_fp, inp_fp, vss,
            aoutp_fp, aoutn_fp, outp_fp, outn_fp);
    channel #(`CHANNEL_FIGURES, .offset(OFFSET), .cubic(CUBIC), .noise(NOISE), .seed(SEED))
        full_n (vdd, vss, clk, clkb, vm, vcmi, rst_off, exc_a_fn, exc_b_fn, inp_fn, vss,
            aoutp_fn, aoutn_fn, outp_fn, outn_fn);

    // Clean pair: no offset, noise or cubic; dC steps from 0 at STEP_AT
    real dcap_clean = 0.0;
    real exc_a_cp, exc_b_cp, inp_cp, aoutp_cp, aoutn_cp, outp_cp, outn_cp;
    real exc_a_cn, exc_b_cn, inp_cn, aoutp_cn, aoutn_cn, outp_cn, outn_cn;
    assign inp_cp = bridge(dcap_clean, exc_a_cp, exc_b_cp);
    assign inp_cn = bridge(-dcap_clean, exc_a_cn, exc_b_cn);
    channel #(`CHANNEL_FIGURES, .offset(0.0), .cubic(0.0), .noise(0.0))
        clean_p (vdd, vss, clk, clkb, vm, vcmi, rst_off, exc_a_cp, exc_b_cp, inp_cp, vss,
            aoutp_cp, aoutn_cp, outp_cp, outn_cp);
    channel #(`CHANNEL_FIGURES, .offset(0.0), .cubic(0.0), .noise(0.0))
        clean_n (vdd, vss, clk, clkb, vm, vcmi, rst_off, exc_a_cn, exc_b_cn, inp_cn, vss,
            aoutp_cn, aoutn_cn, outp_cn, outn_cn);
    initial begin
        #(STEP_AT);
        dcap_clean = DCAP;
    end

    // Offset alone: dC = 0, no noise
    real exc_a_o, exc_b_o, inp_o, aoutp_o, aoutn_o, outp_o, outn_o;
    assign inp_o = bridge(0.0, exc_a_o, exc_b_o);
    channel #(`CHANNEL_FIGURES, .offset(OFFSET), .cubic(CUBIC), .noise(0.0))
        offset_only (vdd, vss, clk, clkb, vm, vcmi, rst_off, exc_a_o, exc_b_o, inp_o, vss,
            aoutp_o, aoutn_o, outp_o, outn_o);

    // Cubic: a square of +-0.1 V at the amplifier input, centred by the reset
    logic rst_c = 1'b1;
    real exc_a_c, exc_b_c, inp_c, aoutp_c, aoutn_c, outp_c, outn_c;
    assign inp_c = (rst_c !== 1'b0) ? VCMI : VCMI + (clk ? CUBIC_DRIVE : -CUBIC_DRIVE);
    channel #(`CHANNEL_FIGURES, .offset(0.0), .cubic(CUBIC), .noise(0.0))
        cubic_only (vdd, vss, clk, clkb, vm, vcmi, rst_c, exc_a_c, exc_b_c, inp_c, vss,
            aoutp_c, aoutn_c, outp_c, outn_c);
    initial begin
        #(CUBIC_RESET_END);
        rst_c = 1'b0;
    end

    // Rails: a large square on other supplies
    real vdd_r = RAILS_VDD;
    real vss_r = RAILS_VSS;
    real vm_r = 0.7;
    real vcmi_r = 0.25;
    real exc_a_r, exc_b_r, inp_r, aoutp_r, aoutn_r, outp_r, outn_r;
    assign inp_r = clk ? RAILS_DRIVE : -RAILS_DRIVE;
    channel #(`CHANNEL_FIGURES, .offset(0.0), .cubic(0.0), .noise(0.0))
        rails (vdd_r, vss_r, clk, clkb, vm_r, vcmi_r, rst_off, exc_a_r, exc_b_r, inp_r, vss_r,
            aoutp_r, aoutn_r, outp_r, outn_r);

    // Reset: rst X then Z and the clocks X and Z, with a disturbance on inp, then
    // rst high for 5 us with the clocks running
    logic unknown = 1'b1;
    logic rst_x = 1'bx;
    real disturbance = 0.0;
    wire  clk_x = unknown ? 1'bx : clk;
    wire  clkb_x = unknown ? 1'bz : clkb;
    real exc_a_x, exc_b_x, inp_x, aoutp_x, aoutn_x, outp_x, outn_x;
    assign inp_x = bridge(DCAP, exc_a_x, exc_b_x) + disturbance;
    channel #(`CHANNEL_FIGURES, .offset(OFFSET), .cubic(CUBIC), .noise(NOISE), .seed(SEED + 2))
        reset (vdd, vss, clk_x, clkb_x, vm, vcmi, rst_x, exc_a_x, exc_b_x, inp_x, vss,
            aoutp_x, aoutn_x, outp_x, outn_x);
    initial begin
        #(X_END / 3);
        disturbance = 0.1;
        #(X_END / 6);
        rst_x = 1'bz;
        #(X_END / 6);
        disturbance = 0.0;
        #(X_END / 3);
        unknown = 1'b0;
        rst_x = 1'b1;
        #(RESET_END - X_END);
        rst_x = 1'b0;
    end

    // Sums and records
    real sum_fp = 0.0, sum_fn = 0.0, sum_cp = 0.0, sum_cn = 0.0, sum_o = 0.0, sum_c = 0.0;
    real sum_x = 0.0;
    real filtered_cp [0:LAST];
    real filtered_cn [0:LAST];
    real noise_sum = 0.0, noise_squares = 0.0;
    integer noise_same = 0, noise_differ = 0;
    integer reset_faults = 0, x_faults = 0, held_faults = 0;
    string reset_first = "";
    integer rails_faults = 0;
    string rails_first = "";
    bit outp_top = 1'b0, outn_bottom = 1'b0, aoutp_top = 1'b0, aoutn_bottom = 1'b0;
    integer grid_faults = 0;
    integer passed = 0, failed = 0;
    logic settle = 1'b0;
    integer k;

    task automatic report(input string name, input bit good, input string detail);
        $display("check %s %s %s", name, good ? "pass" : "FAIL", detail);
        if (good)
            passed += 1;
        else
            failed += 1;
    endtask

    // measured within tolerance (relative) of expected
    function automatic bit near(input real measured, input real expected,
            input real tolerance);
        real limit;
        limit = tolerance * (expected < 0.0 ? -expected : expected);
        return finite(measured) && measured - expected <= limit
            && expected - measured <= limit;
    endfunction

    // Steps from start to the first crossing of level by the filtered output of
    // the clean pair (which 0 for +dC, 1 for -dC), interpolated, or -1
    function automatic real crossing(input integer which, input real level,
            input integer start);
        real earlier, later;
        earlier = which ? filtered_cn[start] : filtered_cp[start];
        for (int i = start + 1; i <= LAST; i++) begin
            later = which ? filtered_cn[i] : filtered_cp[i];
            if (level > 0.0 ? later >= level : later <= level)
                return i - 1 - start + (level - earlier) / (later - earlier);
            earlier = later;
        end
        return -1.0;
    endfunction

    // Record one step of every instance
    real ripple_error = 0.0;
    bit held, bad;
    real expected_ripple, ripple_seen;
    task sample(input integer k);

        if ($realtime != k * 1.0)
            grid_faults += 1;

        // windows
        if (k >= WINDOW_START && k < WINDOW_END) begin
            sum_fp += full_p.demodulated;
            sum_fn += full_n.demodulated;
            sum_cp += clean_p.demodulated;
            sum_cn += clean_n.demodulated;
            sum_o += offset_only.demodulated;
            sum_c += cubic_only.demodulated;
        end
        if (k >= AFTER_START && k < AFTER_END)
            sum_x += reset.demodulated;
        filtered_cp[k] = clean_p.filtered;

        // ripple: none before the second clk rise at 1.5 us, then from the last rise
        expected_ripple = k < 1500 ? 0.0
            : RIPPLE * $cos(2.0 * PI * ((k - 500) % 1000) / 1000.0 - RIPPLE_PHASE);
        ripple_seen = outp_cp - outn_cp - clean_p.filtered;
        if (!(ripple_seen - expected_ripple <= ripple_error
                && expected_ripple - ripple_seen <= ripple_error))
            ripple_error = ripple_seen > expected_ripple ? ripple_seen - expected_ripple
                : expected_ripple - ripple_seen;
        filtered_cn[k] = clean_n.filtered;

        // noise
        if (k < NOISE_COUNT) begin
            noise_sum += full_p.input_noise;
            noise_squares += full_p.input_noise * full_p.input_noise;
        end
        if (k < SAME_COUNT) begin
            if (full_n.input_noise == full_p.input_noise)
                noise_same += 1;
            if (reset.input_noise != full_p.input_noise)
                noise_differ += 1;
        end

        // reset instance: finite outputs and internal nodes (a difference v - v is
        // 0 only for finite v), known logic, sense nodes held in reset
        bad = $isunknown(reset.phase) || (exc_a_x - exc_a_x) + (exc_b_x - exc_b_x)
            + (aoutp_x - aoutp_x) + (aoutn_x - aoutn_x) + (outp_x - outp_x)
            + (outn_x - outn_x) + (reset.sense_p - reset.sense_p)
            + (reset.sense_n - reset.sense_n) + (reset.amplifier - reset.amplifier)
            + (reset.demodulated - reset.demodulated) + (reset.filtered - reset.filtered)
            + (reset.ripple_term - reset.ripple_term) != 0.0;
        held = k >= RESET_END || (reset.sense_p == VCMI && reset.sense_n == VCMI);
        if (!held)
            held_faults += 1;
        if (bad && k < X_END)
            x_faults += 1;
        if (bad && k >= X_END)
            reset_faults += 1;
        if ((bad || !held) && reset_first == "")
            reset_first = $sformatf(", first fault at %0d ns", k);

        // rails instance: within [vss, vdd]; a NaN fails every comparison
        if (!(exc_a_r >= RAILS_VSS && exc_a_r <= RAILS_VDD && exc_b_r >= RAILS_VSS
                && exc_b_r <= RAILS_VDD && aoutp_r >= RAILS_VSS && aoutp_r <= RAILS_VDD
                && aoutn_r >= RAILS_VSS && aoutn_r <= RAILS_VDD && outp_r >= RAILS_VSS
                && outp_r <= RAILS_VDD && outn_r >= RAILS_VSS && outn_r <= RAILS_VDD)) begin
            rails_faults += 1;
            if (rails_first == "")
                rails_first = $sformatf(", first at %0d ns", k);
        end
        outp_top |= outp_r == RAILS_VDD;
        outn_bottom |= outn_r == RAILS_VSS;
        aoutp_top |= aoutp_r == RAILS_VDD;
        aoutn_bottom |= aoutn_r == RAILS_VSS;
    endtask

    // Checks
    task automatic judge();
        real count, vs, tau, settled, gain_measured, avg_p, avg_n, ratio;
        real level, time_p, time_n, tau_filter, sigma, mean, expected, compression, x;

        count = WINDOW_END - WINDOW_START;
        vs = 2.0 * DCAP * VM / (CSENSOR + CIN);
        tau = 1.0 / (2.0 * PI * POLE);
        settled = GAIN * (1.0 - (4.0 * tau / PERIOD) * $tanh(PERIOD / (4.0 * tau)));

        // sign
        report("sign", sum_fp > 0.0 && full_p.filtered > 0.0 && outp_fp - outn_fp > 0.0
                && sum_fn < 0.0 && full_n.filtered < 0.0 && outp_fn - outn_fn < 0.0,
            {$sformatf("demodulated %.4e V and %.4e V, ", sum_fp / count, sum_fn / count),
                $sformatf("filtered %.4e V and %.4e V, ", full_p.filtered, full_n.filtered),
                $sformatf("output %.4e V and %.4e V ", outp_fp - outn_fp, outp_fn - outn_fn),
                "for +dC and -dC, expected positive then negative"});

        // gain
        avg_p = sum_cp / count;
        avg_n = sum_cn / count;
        gain_measured = (avg_p - avg_n) / 2.0 / (vs / 2.0);
        report("gain", near(gain_measured, settled, 0.005),
            $sformatf("measured %.6f V/V expected %.6f V/V within 0.5 %%", gain_measured,
                settled));

        // offset
        ratio = sum_o / count / gain_measured;
        report("offset", near(ratio, OFFSET, 0.02),
            $sformatf("measured %.5e V expected %.5e V within 2 %%", ratio, OFFSET));

        // filter pole
        tau_filter = 1.0 / (2.0 * PI * FILTER_POLE);
        level = (1.0 - $exp(-1.0)) * avg_p;
        time_p = crossing(0, level, STEP_AT);
        time_p = time_p < 0.0 ? -1.0 : time_p * STEP;
        level = (1.0 - $exp(-1.0)) * avg_n;
        time_n = crossing(1, level, STEP_AT);
        time_n = time_n < 0.0 ? -1.0 : time_n * STEP;
        report("filter_pole", near(time_p, tau_filter, 0.03)
                && near(time_n, tau_filter, 0.03),
            {$sformatf("measured %.5e s and %.5e s for +dC and -dC ", time_p, time_n),
                $sformatf("expected %.5e s within 3 %%", tau_filter)});

        // cubic
        x = CUBIC_DRIVE * CSENSOR / (CSENSOR + CIN);
        compression = sum_c / count / (gain_measured * x) - 1.0;
        expected = CUBIC * x * x;
        report("cubic", near(compression, expected, 0.05),
            $sformatf("measured %.5e expected %.5e within 5 %% at %.3f V", compression,
                expected, x));

        // noise
        mean = noise_sum / NOISE_COUNT;
        sigma = $sqrt(noise_squares / NOISE_COUNT - mean * mean);
        expected = NOISE * $sqrt(1.0 / (2.0 * STEP));
        report("noise", near(sigma, expected, 0.05) && noise_same == SAME_COUNT
                && noise_differ > SAME_COUNT / 2,
            {$sformatf("measured %.5e V expected %.5e V within 5 %% over %0d samples, ",
                    sigma, expected, NOISE_COUNT),
                $sformatf("same seed %0d of %0d equal, ", noise_same, SAME_COUNT),
                $sformatf("other seed %0d of %0d unequal", noise_differ, SAME_COUNT)});

        // reset
        report("reset", reset_faults == 0 && x_faults == 0 && held_faults == 0
                && sum_x > 0.0 && grid_faults == 0,
            {$sformatf("%0d faulty steps from the end of the X period, ", reset_faults),
                $sformatf("%0d in the X period, ", x_faults),
                $sformatf("%0d with a sense node away from vcmi in reset, ", held_faults),
                $sformatf("%0d off the grid, ", grid_faults),
                $sformatf("demodulated %.4e V after the release, ",
                    sum_x / (AFTER_END - AFTER_START)),
                "expected none and positive", reset_first});

        // ripple
        report("ripple", ripple_error <= 1e-12,
            {$sformatf("largest error %.3e V against %.3e V ", ripple_error, RIPPLE),
                $sformatf("cos(2 pi (t - last rise) / T - %.2f), ", RIPPLE_PHASE),
                "expected at most 1e-12 V"});

        // rails
        report("rails", rails_faults == 0 && outp_top && outn_bottom && aoutp_top
                && aoutn_bottom,
            {$sformatf("%0d outputs outside [%.2f, %.2f] V%s, ", rails_faults, RAILS_VSS,
                    RAILS_VDD, rails_first),
                $sformatf("clipped %0d %0d %0d %0d ", aoutp_top, aoutn_bottom, outp_top,
                    outn_bottom),
                "of aoutp top, aoutn bottom, outp top, outn bottom, ",
                "expected none outside and all clipped"});
    endtask

    initial begin
        for (k = 0; k <= LAST; k++) begin
            @(full_p.stepped);
            // let every instance finish this step
            settle <= !settle;
            @(settle);
            sample(k);
            if (k % 5000 == 0)
                $display("step %0d of %0d", k, LAST);
        end
        judge();
        $display("summary %0d checks passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "%0d checks failed", failed);
        $finish;
    end

endmodule

`undef CHANNEL_FIGURES
