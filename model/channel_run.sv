// Channel model runner

`timescale 1ns / 1ps

module channel_run #(
    // Bench sensor
    localparam real C0 = 100e-15,
    localparam real CP = 300e-15,

    // Model figures, passed to the model
    parameter real gain = 0.0,
    parameter real pole = 0.0,
    parameter real cin = 0.0,
    parameter real csensor = 2.0 * C0 + CP,
    parameter real filter_pole = 0.0,
    parameter real offset = 0.0,
    parameter real ripple = 0.0,
    parameter real ripple_phase = 0.0,
    parameter real cubic = 0.0,
    parameter real noise = 0.0,
    parameter real output_cm = 0.0,
    parameter real step = 0.0,
    parameter integer seed = 1
) ();

    localparam real VM = 0.6;
    localparam real VCMI = 0.15;
    localparam real VSS = 0.0;
    localparam real HALF_PERIOD = 500.0;    // ns

    real  vdd = 0.0;
    real  vss = VSS;
    real  vm = VM;
    real  vcmi = VCMI;
    logic clk = 1'b0;
    wire  clkb = ~clk;
    logic rst = 1'b0;
    real  dcap = 0.0;
    real  exc_a, exc_b, inp, aoutp, aoutn, outp, outn;

    // Sensor: inp = (Ca exc_a + Cb exc_b) / (Ca + Cb + Cp); inn is the dummy at vss
    assign inp = ((C0 + dcap) * exc_a + (C0 - dcap) * exc_b) / (2.0 * C0 + CP);

    channel #(
        .gain(gain), .pole(pole), .cin(cin), .csensor(csensor), .filter_pole(filter_pole),
        .offset(offset), .ripple(ripple), .ripple_phase(ripple_phase), .cubic(cubic),
        .noise(noise), .output_cm(output_cm), .step(step), .seed(seed)
    ) dut (vdd, vss, clk, clkb, vm, vcmi, rst, exc_a, exc_b, inp, vss, aoutp, aoutn, outp,
        outn);

    // Clock: 1 MHz, first rise at 0.5 us
    initial begin
        #(HALF_PERIOD);
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // Plain decimal number, as the Tcl reader takes: [-+]digits[.digits][e[-+]digits];
    // whole numbers only when integral is set
    function automatic bit plain(input string text, input bit integral);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "-" || text[i] == "+"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (!integral && i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (!integral && i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "-" || text[i] == "+"))
                i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    // Text of plusarg +name, or a fatal error when it is required and missing
    task automatic argument(input string name, input bit required, output bit found,
            output string text);
        found = $value$plusargs({name, "=%s"}, text);
        if (!found && required)
            $fatal(1, "channel_run: plusarg +%s is required", name);
    endtask

    task automatic real_argument(input string name, input bit required, inout real value);
        string text;
        real number;
        bit found;
        argument(name, required, found, text);
        if (found) begin
            if (!plain(text, 1'b0) || $sscanf(text, "%g", number) != 1
                    || !(number - number == 0.0))
                $fatal(1, "channel_run: plusarg +%s must be a finite decimal number, got \"%s\"",
                    name, text);
            value = number;
        end
    endtask

    task automatic count_argument(input string name, output integer value);
        string text;
        bit found;
        argument(name, 1'b1, found, text);
        if (!plain(text, 1'b1) || text.len() > 9 || $sscanf(text, "%d", value) != 1
                || value < 1)
            $fatal(1, "channel_run: plusarg +%s must be a whole number from 1, got \"%s\"",
                name, text);
    endtask

    real    dcap_start, dcap_step = 0.0, reset = 0.0, finish;
    integer levels, hold, file;
    string  path;
    bit     found;

    // Arguments, file and levels
    initial begin
        real_argument("vdd", 1'b1, vdd);
        real_argument("dcap_start", 1'b1, dcap_start);
        count_argument("levels", levels);
        count_argument("hold", hold);
        real_argument("dcap_step", levels > 1, dcap_step);
        real_argument("reset", 1'b0, reset);
        argument("out", 1'b1, found, path);
        if (vdd <= 0.0)
            $fatal(1, "channel_run: plusarg +vdd must be positive, got %g", vdd);
        if (reset < 0.0)
            $fatal(1, "channel_run: plusarg +reset must not be negative, got %g", reset);
        for (int k = 0; k < levels; k++)
            if (!(dcap_start + k * dcap_step < C0 && dcap_start + k * dcap_step > -C0))
                $fatal(1, "channel_run: level %0d has dC %g F, outside the bridge's C0 of %g F",
                    k + 1, dcap_start + k * dcap_step, C0);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "channel_run: cannot write %s", path);
        $fdisplay(file, "time dcap demodulated output");
        finish = 2.0 * HALF_PERIOD * levels * hold;
        rst = reset > 0.0;
        if (reset > 0.0)
            fork
                #(reset * 1e9) rst = 1'b0;
            join_none
        $display("%0d levels of %0d periods, %g s", levels, hold, finish * 1e-9);
        for (int k = 0; k < levels; k++) begin
            dcap = dcap_start + k * dcap_step;
            $display("level %0d of %0d", k + 1, levels);
            #(2.0 * HALF_PERIOD * hold);
        end
    end

    // One row a model step, up to the end of the last level
    initial begin
        forever begin
            @(dut.stepped);
            // + 0.0 turns -0 into 0
            $fdisplay(file, "%.12e %.9e %.9e %.9e", $realtime * 1e-9, dcap + 0.0,
                dut.demodulated + 0.0, outp - outn + 0.0);
            if ($realtime >= finish - 0.5 * dut.delay) begin
                $fclose(file);
                $display("wrote %s", path);
                $finish;
            end
        end
    end

endmodule
