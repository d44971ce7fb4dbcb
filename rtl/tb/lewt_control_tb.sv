// =============================================================================
// lewt_control_tb.sv : self-checking testbench around the channel model
// =============================================================================

`timescale 1ns / 1ps

module lewt_control_tb;

    localparam int  WAKE       = 64;
    localparam int  N          = 4096;
    localparam time PERIOD     = 1000;
    localparam int  C27        = 2091;
    localparam int  CURVE_WORD = 1193;
    localparam int  ARITHMETIC = 36;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [9:0]  offset = '0;
    logic signed [11:0] gain = '0;
    logic               curvature = 1'b0;
    wire                modulator_bit;
    wire                en;
    wire                rst_int;
    wire                run;
    wire signed  [13:0] result;
    wire         [3:0]  fraction;
    wire                ready;

    // The routed netlist has its parameters built in.
`ifdef GATE_LEVEL
    lewt_control dut (
`else
    lewt_control #(.WAKE(WAKE), .N(N), .C27(C27), .CURVE_WORD(CURVE_WORD)) dut (
`endif
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .offset    (offset),
        .gain      (gain),
        .curvature (curvature),
        .\bit      (modulator_bit),
        .en        (en),
        .rst_int   (rst_int),
        .run       (run),
        .result    (result),
        .fraction  (fraction),
        .ready     (ready)
    );

    lewt_channel_model channel (
        .VDDA    (1'b1),
        .VSSA    (1'b0),
        .clk     (clk),
        .en      (en),
        .rst_int (rst_int),
        .run     (run),
        .\bit    (modulator_bit)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t: %s", $time, message);
    endtask

    // -------------------------------------------------------------------------
    // Model parameters
    // -------------------------------------------------------------------------
    string param_dir;

    // The file's temperature is checked so that a misnamed file is noticed.
    task automatic use_params(input string name, input real temp);
        channel.load({param_dir, "/", name});
        if (channel.temp != temp)
            fail($sformatf("%s holds temp %.2f, expected %.2f", name, channel.temp, temp));
    endtask

    // -------------------------------------------------------------------------
    // Reference count and edge log
    // -------------------------------------------------------------------------
    int  ones_seen = 0;
    int  samples_seen = 0;
    int  rises_seen = 0;
    int  falls_seen = 0;
    int  unknown_seen = 0;
    int  idle_ones_seen = 0;
    bit  last_bit = 1'b0;
    int  conversions = 0;
    time start_accepted = 0;
    time en_rise = 0, en_fall = 0;
    time reset_rise = 0, reset_fall = 0;
    time run_rise = 0, run_fall = 0;
    time ready_rise = 0;

    always @(negedge clk)
        if (rst_n && run) begin
            if (samples_seen > 0 && modulator_bit !== last_bit) begin
                if (modulator_bit) rises_seen++;
                else               falls_seen++;
            end
            if ($isunknown(modulator_bit))
                unknown_seen++;
            samples_seen++;
            ones_seen += modulator_bit;
            last_bit = modulator_bit;
        end else if (rst_n && modulator_bit === 1'b1) begin
            idle_ones_seen++;
        end

    always @(posedge en) begin
        en_rise = $time;
        conversions++;
        ones_seen = 0;
        samples_seen = 0;
        rises_seen = 0;
        falls_seen = 0;
        unknown_seen = 0;
    end
    always @(negedge en)      en_fall    = $time;
    always @(posedge rst_int) reset_rise = $time;
    always @(negedge rst_int) reset_fall = $time;
    always @(posedge run)     run_rise   = $time;
    always @(negedge run)     run_fall   = $time;
    always @(posedge ready)   ready_rise = $time;

    // -------------------------------------------------------------------------
    // Output rules at every edge
    // -------------------------------------------------------------------------
    always @(negedge clk) begin
        if (rst_n) begin
            if (rst_int && run)
                fail("rst_int and run high together");
            if ((rst_int || run) && !en)
                fail("rst_int or run high without en");
            if (ready && en)
                fail("ready high during a conversion");
        end
    end

    // -------------------------------------------------------------------------
    // Count expected from the model's charges
    // -------------------------------------------------------------------------
    // Over the N periods of run the charge of every period adds up to C_int
    // times the final integrator voltage. The first-order loop leaves that
    // voltage within one step of the comparator threshold, below it by at
    // most one 0 period and above it by at most one 1 period, so the count
    // lies in a window one count wide around the charge balance. The balance
    // takes the transition charges from the transitions seen in the bit. The
    // threshold also moves with the amplifier's tracking error, which follows
    // the last period's current, so the window grows by that much each side.
    real ideal_count;
    real balance_count;
    real window_below;
    real window_above;

    task automatic predict_count();
        real seconds;
        real zero_charge;
        real one_charge;
        real step;
        real threshold;
        real tracking;

        seconds     = PERIOD * 1.0e-9;
        zero_charge = channel.i_temp * seconds - channel.q0_extra;
        one_charge  = channel.i_vbe * seconds + channel.q1_extra;
        step        = zero_charge + one_charge;
        threshold   = (channel.cmp_offset - channel.vg_offset) * (1.0 + channel.gain) / channel.gain;

        ideal_count   = N * zero_charge / step;
        balance_count = (N * zero_charge - channel.q_run_start - rises_seen * channel.q01
                         - falls_seen * channel.q10 + channel.c_int * threshold) / step;
        window_below  = (zero_charge - (channel.q10 < 0.0 ? channel.q10 : 0.0)) / step;
        window_above  = (one_charge + (channel.q01 > 0.0 ? channel.q01 : 0.0)) / step;
        tracking      = (channel.r_track < 0.0 ? -channel.r_track : channel.r_track)
                        * (channel.i_temp > channel.i_vbe ? channel.i_temp : channel.i_vbe)
                        * (1.0 + channel.gain) / channel.gain * channel.c_int / step;
        window_below += tracking;
        window_above += tracking;
    endtask

    // -------------------------------------------------------------------------
    // Trim arithmetic expected, in sixteenths of a count
    // -------------------------------------------------------------------------
    // result = C27 + (1 + G)(x + K x^2), x = count - offset - C27, with
    // K = CURVE_WORD / 2^26 and G = gain / 2^15, each product rounded to a
    // sixteenth, halves away from zero.
    function automatic longint rounded(input longint value, input longint divisor);
        if (value >= 0) return (value + divisor / 2) / divisor;
        else            return -((-value + divisor / 2) / divisor);
    endfunction

    function automatic longint expected_sixteenths(input int count, input int trim,
                                                   input int gain_word, input bit curve);
        longint x;
        longint y;
        x = count - trim - C27;
        y = 16 * x + (curve ? rounded(CURVE_WORD * x * x, 64'd1 << 22) : 0);
        return 16 * C27 + y + rounded(gain_word * y, 64'd1 << 15);
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #100;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        cycles(1);
        start = 1'b0;
    endtask

    // Waits for ready, then checks the sequence timing and the result. With
    // no forced count, the count is compared with the model's charge balance.
    task automatic finish_conversion(input string label, input int expected_conversions,
                                     input int forced_count = -1);
        time limit;
        real deviation;
        longint expected;

        limit = $time + (WAKE + N + ARITHMETIC + 8) * PERIOD;
        while (!ready && $time < limit) @(posedge clk);
        #100;
        if (!ready) begin
            fail($sformatf("%s: no ready within %0d cycles", label, WAKE + N + ARITHMETIC + 8));
            return;
        end

        if (conversions != expected_conversions)
            fail($sformatf("%s: %0d conversions, expected %0d", label, conversions, expected_conversions));
        if (reset_rise != en_rise)
            fail($sformatf("%s: rst_int rose at %t, en at %t", label, reset_rise, en_rise));
        if (reset_fall - reset_rise != WAKE * PERIOD)
            fail($sformatf("%s: rst_int high %t, expected %0d cycles", label,
                           reset_fall - reset_rise, WAKE));
        if (run_rise != reset_fall)
            fail($sformatf("%s: run rose at %t, rst_int fell at %t", label, run_rise, reset_fall));
        if (run_fall - run_rise != N * PERIOD)
            fail($sformatf("%s: run high %t, expected %0d cycles", label, run_fall - run_rise, N));
        if (en_fall != run_fall || ready_rise - run_fall != (gain == 0 && !curvature ? 0 : ARITHMETIC) * PERIOD)
            fail($sformatf("%s: en fell at %t, ready rose at %t, run fell at %t", label,
                           en_fall, ready_rise, run_fall));
        if (en_rise - start_accepted > PERIOD)
            fail($sformatf("%s: en rose %t after start", label, en_rise - start_accepted));
        if (samples_seen != N)
            fail($sformatf("%s: %0d falling edges inside run, expected %0d", label, samples_seen, N));
        if (unknown_seen > 0)
            fail($sformatf("%s: bit unknown at %0d falling edges inside run", label, unknown_seen));

        if (gain == 0 && !curvature && (result !== 14'(ones_seen - offset) || fraction !== 4'd0))
            fail($sformatf("%s: result %0d + %0d/16, expected %0d - %0d", label, result, fraction,
                           ones_seen, offset));

        expected = expected_sixteenths(ones_seen, offset, gain, curvature);
        if (expected < -(64'sd1 <<< 17) || expected >= (64'sd1 <<< 17))
            fail($sformatf("%s: expected %0d/16 lies outside the 18-bit result", label, expected));
        if ({result, fraction} !== 18'(expected))
            fail($sformatf("%s: result %0d + %0d/16, expected %0d/16 from count %0d, offset %0d, gain %0d, curvature %0d",
                           label, result, fraction, expected, ones_seen, offset, gain, curvature));

        if (forced_count >= 0) begin
            if (ones_seen != forced_count)
                fail($sformatf("%s: %0d ones with the bit forced, expected %0d", label,
                               ones_seen, forced_count));
            $display("%-40s %6.1f %7d %6d %6d %2d %7d %3d %9s %9s %9s", label, channel.temp, offset,
                     gain, ones_seen, curvature, result, fraction, "-", "-", "-");
            return;
        end

        predict_count();
        deviation = ones_seen - balance_count;
        if (deviation < -window_below - 1.0e-3 || deviation > window_above + 1.0e-3)
            fail($sformatf("%s: count %0d, balance %.3f, outside -%.3f to +%.3f", label,
                           ones_seen, balance_count, window_below, window_above));
        $display("%-40s %6.1f %7d %6d %6d %2d %7d %3d %9.2f %9.2f %9.3f", label, channel.temp, offset,
                 gain, ones_seen, curvature, result, fraction, ideal_count, balance_count, deviation);
    endtask

    task automatic convert(input string label, input int trim, input int forced_count = -1,
                           input int gain_word = 0, input bit curve = 1'b0);
        int previous;
        previous = conversions;
        offset = 10'(trim);
        gain = 12'(gain_word);
        curvature = curve;
        start_accepted = $time;
        pulse_start();
        finish_conversion(label, previous + 1, forced_count);
        cycles(3);
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------
    string param_files [3] = '{"tt_m40.txt", "tt_27.txt", "tt_85.txt"};
    real   param_temps [3] = '{-40.0, 27.0, 85.0};
    int    trims       [5] = '{0, 123, -200, -512, 511};

    // offset, gain and curvature words of the trim arithmetic runs
    int    word_offsets [6] = '{0, -37, 123, 5, 0, 90};
    int    word_gains   [6] = '{0, 2047, -2048, 300, -1, 655};
    bit    word_curves  [6] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0};

    initial begin : sequence_main
        int previous;
        int idle_before;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("lewt_param_dir=%s", param_dir))
            $fatal(1, "no +lewt_param_dir=PATH for the model parameter files");

        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        if (en || rst_int || run || ready || result !== 0)
            fail("outputs not idle after reset");

        $display("%-40s %6s %7s %6s %6s %2s %7s %3s %9s %9s %9s", "conversion", "temp", "offset",
                 "gain", "count", "K", "result", "/16", "N*mu", "balance", "deviation");

        // model count and offsets
        foreach (param_files[f]) begin
            use_params(param_files[f], param_temps[f]);
            foreach (trims[t])
                convert($sformatf("%s offset %0d", param_files[f], trims[t]), trims[t]);
        end

        // trim arithmetic around the model count
        foreach (param_files[f]) begin
            use_params(param_files[f], param_temps[f]);
            foreach (word_offsets[w])
                convert($sformatf("%s words %0d %0d %0d", param_files[f], word_offsets[w],
                                  word_gains[w], word_curves[w]),
                        word_offsets[w], -1, word_gains[w], word_curves[w]);
        end

        // full scale with the latch forced
        use_params("tt_27.txt", 27.0);
        force channel.latch = 1'b1;
        convert("bit forced 1 offset -512", -512, N);
        force channel.latch = 1'b0;
        convert("bit forced 0 offset 511", 511, 0);

        // the ends of x, K x^2, G and the result
        force channel.latch = 1'b1;
        convert("largest result", -512, N, 2047, 1'b1);
        convert("largest x, gain -2048", -512, N, -2048, 1'b1);
        convert("largest x, no curvature", -512, N, 2047, 1'b0);
        force channel.latch = 1'b0;
        convert("smallest result", 511, 0, 2047, 1'b1);
        convert("smallest x, gain -2048", 511, 0, -2048, 1'b1);
        convert("smallest x, no curvature", 511, 0, -2048, 1'b0);
        release channel.latch;

        // start pulse during the arithmetic
        previous = conversions;
        offset = 10'sd3;
        gain = 12'sd1000;
        curvature = 1'b1;
        start_accepted = $time;
        pulse_start();
        @(negedge run);
        cycles(ARITHMETIC / 2);
        pulse_start();
        finish_conversion("start pulse in arithmetic", previous + 1);
        cycles(WAKE + 8);
        if (conversions != previous + 1 || !ready)
            fail("start pulse during the arithmetic was kept");

        // reset during the arithmetic
        pulse_start();
        @(negedge run);
        cycles(ARITHMETIC / 3);
        rst_n = 1'b0;
        #20;
        if (en !== 1'b0 || ready !== 1'b0 || result !== 0 || fraction !== 0)
            fail("asynchronous reset in the arithmetic did not clear the outputs");
        cycles(2);
        rst_n = 1'b1;
        cycles(ARITHMETIC + 4);
        if (en || ready)
            fail("arithmetic resumed after reset");
        convert("after reset in arithmetic", -21, -1, -700, 1'b1);

        // bit high outside run
        // A released variable keeps its forced value until the model next
        // writes it, so the latch is forced low before every release.
        idle_before = idle_ones_seen;
        force channel.latch = 1'b1;
        cycles(2);
        fork
            begin
                @(posedge run);
                force channel.latch = 1'b0;
                release channel.latch;
                @(negedge run);
                force channel.latch = 1'b1;
            end
        join_none
        convert("bit high outside run offset -37", -37);
        force channel.latch = 1'b0;
        release channel.latch;
        if (idle_ones_seen - idle_before < WAKE)
            fail($sformatf("only %0d ones outside run with the latch forced high",
                           idle_ones_seen - idle_before));

        // start held high past ready
        previous = conversions;
        offset = 10'sd7;
        start_accepted = $time;
        start = 1'b1;
        cycles(1);
        finish_conversion("start held high", previous + 1);
        cycles(2 * WAKE);
        if (conversions != previous + 1)
            fail("start held high began another conversion");
        if (!ready || en)
            fail("start held high cleared ready or set en");
        start = 1'b0;
        cycles(WAKE);
        if (!ready || en || conversions != previous + 1)
            fail("start release changed the state");

        // start pulses during wake and run
        previous = conversions;
        offset = 10'sd0;
        start_accepted = $time;
        pulse_start();
        if (ready)
            fail("accepted start did not clear ready");
        cycles(WAKE / 2);
        pulse_start();
        cycles(WAKE / 2 + N / 3);
        pulse_start();
        finish_conversion("start pulses ignored", previous + 1);
        cycles(WAKE + N + 8);
        if (conversions != previous + 1 || !ready)
            fail("start pulse during a conversion was kept");

        // reset during run
        previous = conversions;
        start_accepted = $time;
        pulse_start();
        cycles(WAKE + N / 2);
        #150 rst_n = 1'b0;
        #20;
        if (en !== 1'b0 || rst_int !== 1'b0 || run !== 1'b0 || ready !== 1'b0 || result !== 0)
            fail("asynchronous reset did not clear the outputs");
        cycles(3);
        rst_n = 1'b1;
        cycles(WAKE + N);
        if (en || ready || conversions != previous + 1)
            fail("conversion resumed after reset");
        convert("after reset in run", -33);

        // reset during wake
        pulse_start();
        cycles(WAKE / 2);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        if (en || rst_int || run || ready)
            fail("outputs not idle after reset in wake");
        convert("after reset in wake", 45);

        // start already high at reset release
        start = 1'b1;
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        if (en)
            fail("start high at reset release began a conversion");
        start = 1'b0;
        cycles(2);
        convert("after start held in reset", 0);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Watchdog well beyond the sequence above.
    initial begin
        #(80 * (WAKE + N) * PERIOD);
        $fatal(1, "watchdog expired before the sequence ended");
    end

endmodule
