// =============================================================================
// lewt_control_reset_tb.sv : unknown outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module lewt_control_reset_tb;

    localparam int  WAKE       = 64;
    localparam int  N          = 4096;
    localparam time PERIOD     = 1000;
    localparam int  ARITHMETIC = 36;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    // Every input starts unknown, the clock included.
    logic               clk = 1'bx;
    logic               rst_n = 1'bx;
    logic               start = 1'bx;
    logic        [9:0]  offset = 'x;
    logic        [11:0] gain = 'x;
    logic               curvature = 1'bx;
    logic               modulator_bit = 1'bx;
    logic               dem = 1'bx;
    logic               en;
    logic               rst_int;
    logic               run;
    logic signed [13:0] result;
    logic        [3:0]  fraction;
    logic               ready;
    logic        [2:0]  state;

    // The routed netlist has its parameters built in.
`ifdef GATE_LEVEL
    lewt_control dut (
`else
    lewt_control #(.WAKE(WAKE), .N(N)) dut (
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

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------
    // Each output bit that is ever X or Z at a check counts once.
    logic [24:0] outputs;
    logic [24:0] unknown_mask = '0;
    int          checks = 0;

    assign outputs = {en, rst_int, run, ready, result, fraction, state};

    task automatic check_outputs(input int count);
        repeat (count) begin
            @(posedge clk) #1;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
            checks++;
            @(negedge clk) #1;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
            checks++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    localparam int EXPECTED_CHECKS = 2 * (8 + 8 + 16 + (WAKE + N + ARITHMETIC + 4) + 8);

    initial begin
        #300 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        int unknown_outputs;

        // reset with unknown inputs and a running clock
        #200 rst_n = 1'b0;
        #1;
        check_outputs(8);

        // inputs driven, reset held
        start = 1'b0;
        offset = 10'h2a5;
        gain = 12'h9c3;
        curvature = 1'b1;
        modulator_bit = 1'b0;
        dem = 1'b1;
        check_outputs(8);

        // reset released between clock edges
        #(PERIOD / 4) rst_n = 1'b1;
        check_outputs(16);

        // one conversion with a toggling bit
        start = 1'b1;
        fork
            check_outputs(WAKE + N + ARITHMETIC + 4);
            forever @(posedge clk) modulator_bit <= #20 ~modulator_bit;
        join_any
        disable fork;
        start = 1'b0;
        if (ready !== 1'b1)
            $display("note: conversion did not finish (ready = %b)", ready);
        check_outputs(8);

        if (checks != EXPECTED_CHECKS)
            $fatal(1, "%0d output checks ran, expected %0d", checks, EXPECTED_CHECKS);

        unknown_outputs = $countones(unknown_mask);
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown_mask[i]) $display("unknown output bit %0d", i);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #(4 * (WAKE + N) * PERIOD);
        $fatal(1, "watchdog expired before the checks ended");
    end

endmodule
