// =============================================================================
// lewt_control_tb.sv : self-checking testbench with a modulator stand-in
// =============================================================================

`timescale 1ns / 1ps

module lewt_control_tb;

    localparam int  WAKE   = 64;
    localparam int  N      = 4096;
    localparam time PERIOD = 1000;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [9:0]  offset = '0;
    logic               modulator_bit = 1'b0;
    logic               en;
    logic               rst_int;
    logic               run;
    logic signed [13:0] result;
    logic               ready;

    // The routed netlist has its parameters built in.
`ifdef GATE_LEVEL
    lewt_control dut (
`else
    lewt_control #(.WAKE(WAKE), .N(N)) dut (
`endif
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .offset  (offset),
        .\bit    (modulator_bit),
        .en      (en),
        .rst_int (rst_int),
        .run     (run),
        .result  (result),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t: %s", $time, message);
    endtask

    // -------------------------------------------------------------------------
    // First-order modulator stand-in
    // -------------------------------------------------------------------------
    // The integrator output is normalised to the reference charge of one
    // period. A 0 bit integrates -mu, a 1 bit integrates 1 - mu, and the
    // comparator gives 1 while the output is below zero. The latch is cleared
    // while run is low, and the bit moves 20 ns after the rising edge.
    // idle_bit replaces the cleared latch to show that bits outside run are
    // never counted.
    real mu = 0.47;
    real integrator = 0.0;
    bit  latch = 1'b0;
    bit  idle_bit = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator = 0.0;
            latch = 1'b0;
        end else begin
            if (rst_int)
                integrator = 0.0;
            else if (run)
                integrator += latch ? (1.0 - mu) : -mu;
            latch = run ? (integrator < 0.0) : idle_bit;
        end
        modulator_bit <= #20 latch;
    end

    // -------------------------------------------------------------------------
    // Reference count and edge log
    // -------------------------------------------------------------------------
    int  ones_seen = 0;
    int  samples_seen = 0;
    int  conversions = 0;
    time start_accepted = 0;
    time en_rise = 0, en_fall = 0;
    time reset_rise = 0, reset_fall = 0;
    time run_rise = 0, run_fall = 0;
    time ready_rise = 0;

    always @(negedge clk)
        if (rst_n && run) begin
            samples_seen++;
            ones_seen += modulator_bit;
        end

    always @(posedge en) begin
        en_rise = $time;
        conversions++;
        ones_seen = 0;
        samples_seen = 0;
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

    // Waits for ready, then checks the sequence timing and the result.
    task automatic finish_conversion(input string label, input int expected_conversions);
        int  count;
        real ideal;
        time limit;

        limit = $time + (WAKE + N + 8) * PERIOD;
        while (!ready && $time < limit) @(posedge clk);
        #100;
        if (!ready) begin
            fail($sformatf("%s: no ready within %0d cycles", label, WAKE + N + 8));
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
        if (en_fall != run_fall || ready_rise != run_fall)
            fail($sformatf("%s: en fell at %t, ready rose at %t, run fell at %t", label,
                           en_fall, ready_rise, run_fall));
        if (en_rise - start_accepted > PERIOD)
            fail($sformatf("%s: en rose %t after start", label, en_rise - start_accepted));
        if (samples_seen != N)
            fail($sformatf("%s: %0d falling edges inside run, expected %0d", label, samples_seen, N));

        count = result + offset;
        ideal = mu * N;
        if (result !== 14'(ones_seen - offset))
            fail($sformatf("%s: result %0d, expected %0d - %0d", label, result, ones_seen, offset));
        if (count - ideal > 1.0 || ideal - count > 1.0)
            fail($sformatf("%s: count %0d, mu * N = %.2f", label, count, ideal));
        $display("%-28s mu = %.4f  offset = %4d  count = %4d  result = %5d  ideal = %8.2f",
                 label, mu, offset, count, result, ideal);
    endtask

    task automatic convert(input string label, input real ratio, input int trim);
        int previous;
        previous = conversions;
        mu = ratio;
        offset = 10'(trim);
        start_accepted = $time;
        pulse_start();
        finish_conversion(label, previous + 1);
        cycles(3);
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------
    initial begin : sequence_main
        int previous;

        $timeformat(-9, 0, " ns", 0);
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        if (en || rst_int || run || ready || result !== 0)
            fail("outputs not idle after reset");

        // count against mu and offsets
        convert("mu 0.36 offset 0",       0.36,     0);
        convert("mu 0.47 offset 123",     0.47,   123);
        convert("mu 0.56 offset -200",    0.56,  -200);
        convert("mu 0.47 offset -512",    0.47,  -512);
        convert("mu 0.47 offset 511",     0.47,   511);
        convert("mu 0.999 offset -512",   0.999, -512);
        convert("mu 0.001 offset 511",    0.001,  511);
        convert("mu 0.0 offset 0",        0.0,      0);
        convert("mu 1.0 offset 0",        1.0,      0);
        convert("mu 0.123457 offset -1",  0.123457, -1);
        idle_bit = 1'b1;
        convert("mu 0.47 idle bit 1",     0.47,     0);
        idle_bit = 1'b0;

        // start held high past ready
        previous = conversions;
        mu = 0.5;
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
        mu = 0.3;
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
        convert("after reset in run", 0.62, -33);

        // reset during wake
        pulse_start();
        cycles(WAKE / 2);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        if (en || rst_int || run || ready)
            fail("outputs not idle after reset in wake");
        convert("after reset in wake", 0.41, 45);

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
        convert("after start held in reset", 0.5, 0);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Watchdog well beyond the sequence above.
    initial begin
        #(40 * (WAKE + N) * PERIOD);
        $fatal(1, "watchdog expired previous the sequence ended");
    end

endmodule
