// Channel real-number model

`timescale 1ns / 1ps

module channel #(
    parameter real gain = 0.0,          // amplifier DC differential gain, V/V, nonzero
    parameter real pole = 0.0,          // amplifier single pole, Hz
    parameter real cin = 0.0,           // amplifier input capacitance a side, F
    parameter real csensor = 0.0,       // sensor capacitance at each sense node, F
    parameter real filter_pole = 0.0,   // output low-pass pole, Hz
    parameter real offset = 0.0,        // residual input offset, V
    parameter real ripple = 0.0,        // output ripple at the chopping frequency, V
    parameter real ripple_phase = 0.0,  // ripple phase, rad
    parameter real cubic = 0.0,         // a3/a1 of the amplifier's static transfer, 1/V^2
    parameter real noise = 0.0,         // input noise density, V/rtHz
    parameter real output_cm = 0.0,     // output common mode above vss, V
    parameter real step = 0.0,          // time step, s
    parameter integer seed = 1          // noise generator seed
) (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  logic clkb,
    input  real  vm,
    input  real  vcmi,
    input  logic rst,
    output real  exc_a,
    output real  exc_b,
    input  real  inp,
    input  real  inn,
    output real  aoutp,
    output real  aoutn,
    output real  outp,
    output real  outn
);

    localparam real PI = 3.14159265358979323846;

    // Internal nodes, read by hierarchical reference
    real  sense_p = 0.0;
    real  sense_n = 0.0;
    real  amplifier = 0.0;
    real  demodulated = 0.0;
    real  filtered = 0.0;
    real  input_noise = 0.0;
    real  ripple_term = 0.0;
    logic phase = 1'b0;
    event stepped;

    // Step state
    real    dt;
    real    delay;
    real    share;
    real    amplifier_rate;
    real    filter_rate;
    real    noise_sigma;
    real    target = 0.0;
    real    inp_previous = 0.0;
    real    inn_previous = 0.0;
    real    chop;
    real    x;
    real    now;
    bit     started = 1'b0;
    bit     warned = 1'b0;
    logic   settle = 1'b0;
    logic   clk_sampled = 1'bx;
    real    clk_change = 0.0;
    real    rise_last = 0.0;
    real    period = 0.0;
    integer rises = 0;
    integer noise_state;
    string  where;
    bit     noise_spare_valid = 1'b0;
    real    noise_spare = 0.0;
    real    noise_radius, noise_angle;
    real    level;

    // Modulator
    assign exc_a = (clk === 1'b1) ? vm : vss;
    assign exc_b = (clkb === 1'b1) ? vm : vss;

    always @(clk) clk_change = $realtime * 1e-9;

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    task automatic require(input string name, input real value, input bit good,
            input string rule);
        if (!finite(value) || !good)
            $fatal(1, "channel %s: parameter %s must be %s, got %g", where, name, rule,
                value);
    endtask

    // Parameters
    task automatic check_parameters();
        real picoseconds;
        integer whole;
        require("gain", gain, gain != 0.0, "nonzero and finite");
        require("pole", pole, pole > 0.0, "positive and finite");
        require("cin", cin, cin > 0.0, "positive and finite");
        require("csensor", csensor, csensor > 0.0, "positive and finite");
        require("filter_pole", filter_pole, filter_pole > 0.0, "positive and finite");
        require("offset", offset, 1'b1, "finite");
        require("ripple", ripple, ripple >= 0.0, "zero or positive and finite");
        require("ripple_phase", ripple_phase, 1'b1, "finite");
        require("cubic", cubic, 1'b1, "finite");
        require("noise", noise, noise >= 0.0, "zero or positive and finite");
        require("output_cm", output_cm, output_cm > 0.0, "positive and finite");
        require("step", step, step > 0.0, "positive and finite");
        picoseconds = step * 1e12;
        if (picoseconds < 0.5 || picoseconds > 1e9)
            $fatal(1, "channel %s: parameter step must be 1 ps to 1 ms, got %g s", where,
                step);
        whole = $rtoi(picoseconds + 0.5);
        if (picoseconds - whole > 1e-6 * picoseconds || whole - picoseconds > 1e-6 * picoseconds)
            $fatal(1, "channel %s: parameter step must be a whole number of picoseconds, got %g s",
                where, step);
    endtask

    // Step the model. The code is inline, because function calls slow Icarus down.
    task advance();
        now = $realtime * 1e-9;

        // a non-finite input is reported once; the outputs stay finite
        if (!warned && !(vdd - vdd == 0.0 && vss - vss == 0.0 && vm - vm == 0.0
                && vcmi - vcmi == 0.0 && inp - inp == 0.0 && inn - inn == 0.0)) begin
            $error("channel %s: an input is not finite at %g s", where, now);
            warned = 1'b1;
        end

        // Step the amplifier towards the target of the last step. That is its
        // exact response to an input that changes on the grid.
        if (started)
            amplifier += (target - amplifier) * amplifier_rate;

        // Share the sensor's charge steps with cin. Out of reset the sense
        // nodes have no path to vcmi, so a change of dC also moves their mean.
        if (rst !== 1'b0 || !started) begin
            sense_p = vcmi;
            sense_n = vcmi;
        end else begin
            sense_p += (inp - inp_previous) * share;
            sense_n += (inn - inn_previous) * share;
        end
        inp_previous = inp;
        inn_previous = inn;

        // chop sign and clock period
        if (clk_sampled === 1'b0 && clk === 1'b1) begin
            if (clk_change <= now - dt)
                clk_change = now;
            if (rises > 0)
                period = clk_change - rise_last;
            rise_last = clk_change;
            rises += 1;
        end
        clk_sampled = clk;
        phase = (clk === 1'b1);
        chop = phase ? 1.0 : -1.0;

        // amplifier input: x = sense_p - sense_n + s offset + n
        if (noise > 0.0) begin
            // Box-Muller, two samples from two uniform samples in (0, 1)
            if (noise_spare_valid) begin
                input_noise = noise_sigma * noise_spare;
                noise_spare_valid = 1'b0;
            end else begin
                noise_radius = $sqrt(-2.0 * $ln(($random(noise_state) + 2147483648.5)
                    / 4294967296.0));
                noise_angle = 2.0 * PI * ($random(noise_state) + 2147483648.5)
                    / 4294967296.0;
                noise_spare = noise_radius * $sin(noise_angle);
                noise_spare_valid = 1'b1;
                input_noise = noise_sigma * noise_radius * $cos(noise_angle);
            end
        end
        x = sense_p - sense_n + chop * offset + input_noise;

        // amplifier target: gain (x + cubic x^3)
        target = gain * (x + cubic * x * x * x);

        // demodulator: s amplifier
        demodulated = chop * amplifier;

        // low-pass
        filtered += (demodulated - filtered) * filter_rate;

        // ripple at the measured clock period, after two rising edges
        if (rises >= 2 && period > 0.0)
            ripple_term = ripple * $cos(2.0 * PI * (now - rise_last) / period - ripple_phase);
        else
            ripple_term = 0.0;

        // outputs: vss + output_cm +- differential / 2, clipped to [vss, vdd]; NaN to vss
        level = vss + output_cm + amplifier / 2.0;
        aoutp = level > vdd ? vdd : (level >= vss ? level : vss);
        level = vss + output_cm - amplifier / 2.0;
        aoutn = level > vdd ? vdd : (level >= vss ? level : vss);
        level = vss + output_cm + (filtered + ripple_term) / 2.0;
        outp = level > vdd ? vdd : (level >= vss ? level : vss);
        level = vss + output_cm - (filtered + ripple_term) / 2.0;
        outn = level > vdd ? vdd : (level >= vss ? level : vss);
        started = 1'b1;
    endtask

    initial begin
        where = $sformatf("%m");
        check_parameters();
        dt = $rtoi(step * 1e12 + 0.5) * 1e-12;
        delay = dt * 1e9;
        share = csensor / (csensor + cin);
        amplifier_rate = 1.0 - $exp(-2.0 * PI * pole * dt);
        filter_rate = 1.0 - $exp(-2.0 * PI * filter_pole * dt);
        noise_sigma = noise * $sqrt(1.0 / (2.0 * dt));
        noise_state = seed;
        forever begin
            // let every event of this instant land
            repeat (2) begin
                settle <= !settle;
                @(settle);
            end
            advance();
            ->stepped;
            #(delay);
        end
    end

endmodule
