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
    localparam int  STATE_SPAN = N / 8;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [9:0]  offset = '0;
    logic signed [11:0] gain = '0;
    logic               curvature = 1'b0;
    logic               dem = 1'b0;
    wire                modulator_bit;
    wire                en;
    wire                rst_int;
    wire                run;
    wire signed  [13:0] result;
    wire         [3:0]  fraction;
    wire                ready;
    wire         [2:0]  state;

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
        .dem       (dem),
        .en        (en),
        .rst_int   (rst_int),
        .run       (run),
        .result    (result),
        .fraction  (fraction),
        .ready     (ready),
        .state     (state)
    );

    lewt_channel_model channel (
        .VDDA    (1'b1),
        .VSSA    (1'b0),
        .clk     (clk),
        .en      (en),
        .rst_int (rst_int),
        .run     (run),
        .\bit    (modulator_bit),
        .g0      (state[0]),
        .g1      (state[1]),
        .g2      (state[2])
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
    int  unknown_seen = 0;
    int  idle_ones_seen = 0;
    bit  last_bit = 1'b0;
    int  conversions = 0;
    bit  dem_expected = 1'b0;

    // periods, bit transitions and state changes seen in each state index
    int  periods_in [8];
    int  rises_in [8];
    int  falls_in [8];
    int  changes_in [8];
    int  last_index = 0;
    int  misplaced_seen = 0;
    int  state_changes = 0;
    time start_accepted = 0;
    time en_rise = 0, en_fall = 0;
    time reset_rise = 0, reset_fall = 0;
    time run_rise = 0, run_fall = 0;
    time ready_rise = 0;

    function automatic int index_of(input logic [2:0] lines);
        return {lines[2], lines[2] ^ lines[1], lines[2] ^ lines[1] ^ lines[0]};
    endfunction

    function automatic logic [2:0] gray(input int index);
        return 3'(index ^ (index >> 1));
    endfunction

    // A period is in the wrong state when its index is not the period's
    // place in run divided by N/8, or, without dem, not 0.
    always @(negedge clk)
        if (rst_n && run) begin
            int index;
            index = $isunknown(state) ? 0 : index_of(state);
            if ($isunknown(state) || index != (dem_expected ? samples_seen / STATE_SPAN : 0))
                misplaced_seen++;
            if (samples_seen > 0 && modulator_bit !== last_bit) begin
                if (modulator_bit) rises_in[index]++;
                else               falls_in[index]++;
            end
            if (samples_seen > 0 && index != last_index)
                changes_in[index]++;
            if ($isunknown(modulator_bit))
                unknown_seen++;
            samples_seen++;
            periods_in[index]++;
            ones_seen += modulator_bit;
            last_bit = modulator_bit;
            last_index = index;
        end else if (rst_n && modulator_bit === 1'b1) begin
            idle_ones_seen++;
        end

    always @(posedge en) begin
        en_rise = $time;
        conversions++;
        dem_expected = dem;
        ones_seen = 0;
        samples_seen = 0;
        unknown_seen = 0;
        misplaced_seen = 0;
        state_changes = 0;
        foreach (periods_in[k]) begin
            periods_in[k] = 0;
            rises_in[k] = 0;
            falls_in[k] = 0;
            changes_in[k] = 0;
        end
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
            if (!run && state !== 3'b000)
                fail($sformatf("state lines %b while run is low", state));
        end
    end

    // -------------------------------------------------------------------------
    // State changes
    // -------------------------------------------------------------------------
    // Each change must come with a rising edge, a whole number of states
    // after the edge that raised run, to the Gray code of that number and
    // from the code before it. The change back to 000 comes with the edge
    // that drops run, eight states on. The routed netlist's unit delays put
    // the change a few nanoseconds after its edge.
`ifdef GATE_LEVEL
    localparam time STATE_DELAY = 20;
`else
    localparam time STATE_DELAY = 0;
`endif

    time        last_rise = 0;
    time        run_edge = 0;
    logic [2:0] state_last = 3'b000;

    always @(posedge clk) last_rise = $time;
    always @(posedge run) run_edge = last_rise;

    always @(state) begin
        if (rst_n === 1'b1) begin
            time elapsed;
            int  index;
            elapsed = last_rise - run_edge;
            index   = elapsed / (STATE_SPAN * PERIOD);
            state_changes++;
            if ($time - last_rise > STATE_DELAY)
                fail($sformatf("state lines changed %t after the rising edge", $time - last_rise));
            if (!dem_expected)
                fail($sformatf("state lines changed to %b in a conversion without dem", state));
            else if (elapsed % (STATE_SPAN * PERIOD) != 0 || index < 1 || index > 8)
                fail($sformatf("state lines changed to %b at edge %0d of run", state, elapsed / PERIOD));
            else if (state !== gray(index % 8) || state_last !== gray(index - 1))
                fail($sformatf("state lines changed from %b to %b at edge %0d of run, expected %b to %b",
                               state_last, state, elapsed / PERIOD, gray(index - 1), gray(index % 8)));
        end
        state_last = state;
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
    //
    // With dem each state converts its own ratio, so the balance is taken
    // state by state, each in its own step. The voltage left at each state
    // change then weighs in by the difference of the two states' inverse
    // steps, which widens the window by that much.
    real ideal_count;
    real balance_count;
    real window_below;
    real window_above;

    task automatic predict_count();
        real seconds;
        real zero_charge [8];
        real one_charge [8];
        real step [8];
        real below [8];
        real above [8];
        real threshold;
        real tracking;
        real largest;
        real charge;
        int  first;
        int  last;
        int  previous;

        seconds   = PERIOD * 1.0e-9;
        threshold = (channel.cmp_offset - channel.vg_offset) * (1.0 + channel.gain) / channel.gain;
        first     = -1;
        last      = -1;
        largest   = 0.0;

        ideal_count   = 0.0;
        balance_count = 0.0;
        for (int k = 0; k < 8; k++) begin
            if (periods_in[k] == 0) continue;
            zero_charge[k] = channel.i_temp_state[k] * seconds - channel.q0_extra;
            one_charge[k]  = channel.i_vbe_state[k] * seconds + channel.q1_extra;
            step[k]        = zero_charge[k] + one_charge[k];
            tracking       = (channel.r_track < 0.0 ? -channel.r_track : channel.r_track)
                             * (channel.i_temp_state[k] > channel.i_vbe_state[k]
                                ? channel.i_temp_state[k] : channel.i_vbe_state[k])
                             * (1.0 + channel.gain) / channel.gain * channel.c_int;
            below[k]       = zero_charge[k] - (channel.q10 < 0.0 ? channel.q10 : 0.0) + tracking;
            above[k]       = one_charge[k] + (channel.q01 > 0.0 ? channel.q01 : 0.0) + tracking;
            largest        = below[k] > largest ? below[k] : largest;
            largest        = above[k] > largest ? above[k] : largest;

            charge = periods_in[k] * zero_charge[k] - rises_in[k] * channel.q01
                   - falls_in[k] * channel.q10 - changes_in[k] * channel.q_state;
            if (first < 0) begin
                first   = k;
                charge += channel.c_int * threshold - channel.q_run_start;
            end
            ideal_count   += periods_in[k] * zero_charge[k] / step[k];
            balance_count += charge / step[k];
            last = k;
        end

        window_below = below[last] / step[last];
        window_above = above[last] / step[last];
        previous = first;
        for (int k = first + 1; k <= last; k++) begin
            if (periods_in[k] == 0) continue;
            charge = largest * (1.0 / step[previous] - 1.0 / step[k]);
            window_below += charge < 0.0 ? -charge : charge;
            window_above += charge < 0.0 ? -charge : charge;
            previous = k;
        end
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
    // Unequal states
    // -------------------------------------------------------------------------
    // The states' currents are moved apart by a few percent each, as a
    // mismatched bank and amplifier would move them, and each state change
    // is given a charge, so that a state out of place moves the count. The
    // terms are appended to a copy of the parameter file, which the model
    // then reads.
    localparam real CHANGE_CHARGE = -40.0e-15;

    real   temp_spread [8] = '{2.0, -0.5, 1.5, -2.0, 2.0, 3.5, 0.5, 1.0};
    real   vbe_spread  [8] = '{-1.0, 2.0, -2.5, 0.5, 1.5, -0.5, 3.0, -2.0};
    string scratch_dir;

    task automatic use_spread_params(input string name, input real temp);
        int    source;
        int    copy;
        string line;
        string path;

        use_params(name, temp);
        path   = {scratch_dir, "/spread_", name};
        source = $fopen({param_dir, "/", name}, "r");
        copy   = $fopen(path, "w");
        if (source == 0 || copy == 0)
            $fatal(1, "cannot copy %s/%s to %s", param_dir, name, path);
        while ($fgets(line, source))
            $fwrite(copy, "%s", line);
        $fclose(source);

        foreach (temp_spread[k])
            $fwrite(copy, "i_temp_%0d %.12e\n", k, channel.i_temp * (1.0 + temp_spread[k] / 100.0));
        foreach (vbe_spread[k])
            $fwrite(copy, "i_vbe_%0d %.12e\n", k, channel.i_vbe * (1.0 + vbe_spread[k] / 100.0));
        $fwrite(copy, "q_state %.12e\n", CHANGE_CHARGE);
        $fclose(copy);

        channel.load(path);
        if (!channel.state_given || channel.q_state != CHANGE_CHARGE)
            fail($sformatf("%s: state terms not taken", path));
    endtask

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
        if (misplaced_seen > 0)
            fail($sformatf("%s: %0d periods in the wrong state", label, misplaced_seen));
        if (state_changes != (dem_expected ? 8 : 0))
            fail($sformatf("%s: %0d state changes, expected %0d", label, state_changes,
                           dem_expected ? 8 : 0));
        foreach (periods_in[k])
            if (periods_in[k] != (dem_expected ? STATE_SPAN : k == 0 ? N : 0))
                fail($sformatf("%s: %0d periods in state %0d", label, periods_in[k], k));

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
            $display("%-40s %6.1f %3d %7d %6d %6d %2d %7d %3d %9s %9s %9s", label, channel.temp,
                     dem_expected, offset, gain, ones_seen, curvature, result, fraction, "-", "-", "-");
            return;
        end

        predict_count();
        deviation = ones_seen - balance_count;
        if (deviation < -window_below - 1.0e-3 || deviation > window_above + 1.0e-3)
            fail($sformatf("%s: count %0d, balance %.3f, outside -%.3f to +%.3f", label,
                           ones_seen, balance_count, window_below, window_above));
        $display("%-40s %6.1f %3d %7d %6d %6d %2d %7d %3d %9.2f %9.2f %9.3f", label, channel.temp,
                 dem_expected, offset, gain, ones_seen, curvature, result, fraction, ideal_count,
                 balance_count, deviation);
    endtask

    task automatic convert(input string label, input int trim, input int forced_count = -1,
                           input int gain_word = 0, input bit curve = 1'b0, input bit rotate = 1'b0);
        int previous;
        previous = conversions;
        offset = 10'(trim);
        gain = 12'(gain_word);
        curvature = curve;
        dem = rotate;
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

    int    plain_counts [3];

    initial begin : sequence_main
        int previous;
        int idle_before;
        int plain_count;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("lewt_param_dir=%s", param_dir))
            $fatal(1, "no +lewt_param_dir=PATH for the model parameter files");
        if (!$value$plusargs("lewt_scratch_dir=%s", scratch_dir))
            $fatal(1, "no +lewt_scratch_dir=PATH for the copied parameter files");

        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        if (en || rst_int || run || ready || result !== 0)
            fail("outputs not idle after reset");

        $display("%-40s %6s %3s %7s %6s %6s %2s %7s %3s %9s %9s %9s", "conversion", "temp", "dem",
                 "offset", "gain", "count", "K", "result", "/16", "N*mu", "balance", "deviation");

        // model count and offsets
        foreach (param_files[f]) begin
            use_params(param_files[f], param_temps[f]);
            foreach (trims[t])
                convert($sformatf("%s offset %0d", param_files[f], trims[t]), trims[t]);
            plain_counts[f] = ones_seen;
        end

        // trim arithmetic around the model count
        foreach (param_files[f]) begin
            use_params(param_files[f], param_temps[f]);
            foreach (word_offsets[w])
                convert($sformatf("%s words %0d %0d %0d", param_files[f], word_offsets[w],
                                  word_gains[w], word_curves[w]),
                        word_offsets[w], -1, word_gains[w], word_curves[w]);
        end

        // dem with equal states, which must count as without dem
        foreach (param_files[f]) begin
            use_params(param_files[f], param_temps[f]);
            convert($sformatf("%s dem offset 123", param_files[f]), 123, -1, 0, 1'b0, 1'b1);
            if (ones_seen != plain_counts[f])
                fail($sformatf("%s: %0d ones with dem and equal states, %0d without", param_files[f],
                               ones_seen, plain_counts[f]));
            convert($sformatf("%s dem words 90 655 1", param_files[f]), 90, -1, 655, 1'b1, 1'b1);
        end

        // dem with unequal states
        foreach (param_files[f]) begin
            use_spread_params(param_files[f], param_temps[f]);
            convert($sformatf("%s unequal states, dem", param_files[f]), 0, -1, 0, 1'b0, 1'b1);
            convert($sformatf("%s unequal states", param_files[f]), 0);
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

        // start pulses and dem changes in a dem conversion
        use_spread_params("tt_27.txt", 27.0);
        previous = conversions;
        offset = 10'sd0;
        gain = '0;
        curvature = 1'b0;
        dem = 1'b1;
        start_accepted = $time;
        pulse_start();
        dem = 1'b0;
        cycles(WAKE / 2);
        pulse_start();
        cycles(WAKE / 2 + 3 * STATE_SPAN / 2);
        pulse_start();
        dem = 1'b1;
        cycles(STATE_SPAN);
        dem = 1'b0;
        finish_conversion("dem start pulses and changes ignored", previous + 1);
        plain_count = ones_seen;
        cycles(WAKE + N + 8);
        if (conversions != previous + 1 || !ready)
            fail("start pulse during a dem conversion was kept");

        // dem raised after the start
        previous = conversions;
        start_accepted = $time;
        pulse_start();
        dem = 1'b1;
        cycles(WAKE + N / 2);
        dem = 1'b0;
        cycles(1);
        dem = 1'b1;
        finish_conversion("dem raised after start ignored", previous + 1);
        if (ones_seen == plain_count)
            fail("unequal states counted alike with and without dem");

        // reset during a dem run
        previous = conversions;
        start_accepted = $time;
        pulse_start();
        cycles(WAKE + 5 * STATE_SPAN / 2);
        if (state !== gray(2))
            fail($sformatf("state lines %b half way through state 2", state));
        #150 rst_n = 1'b0;
        #20;
        if (en !== 1'b0 || run !== 1'b0 || state !== 3'b000)
            fail("asynchronous reset did not clear the state lines");
        cycles(3);
        rst_n = 1'b1;
        cycles(WAKE + N);
        if (en || ready || conversions != previous + 1)
            fail("dem conversion resumed after reset");
        convert("after reset in dem run", 0, -1, 0, 1'b0, 1'b1);

        // dem held high while idle
        dem = 1'b1;
        cycles(2 * WAKE);
        dem = 1'b0;
        use_params("tt_27.txt", 27.0);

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
        #(120 * (WAKE + N) * PERIOD);
        $fatal(1, "watchdog expired before the sequence ended");
    end

endmodule
