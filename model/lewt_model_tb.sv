// =============================================================================
// lewt_model_tb.sv : one conversion of the logic around the channel model
// =============================================================================

`timescale 1ns / 1ps

// Clock, reset and start follow the channel bench, so the model's conversion
// starts on the same edges as the transistor run.
module lewt_model_tb;

    parameter int N    = 128;
    parameter int WAKE = 64;

    localparam time PERIOD = 1000;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [9:0]  offset = '0;
    wire                modulator_bit;
    wire                en;
    wire                rst_int;
    wire                run;
    wire signed  [13:0] result;
    wire                ready;

    lewt_control #(.WAKE(WAKE), .N(N)) control (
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

    lewt_channel_model channel (
        .VDDA    (1'b1),
        .VSSA    (1'b0),
        .clk     (clk),
        .en      (en),
        .rst_int (rst_int),
        .run     (run),
        .\bit    (modulator_bit)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #2000  rst_n = 1'b1;
        #2700  start = 1'b1;
        #3000  start = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Decision edges
    // -------------------------------------------------------------------------
    // run is read before the logic's own update at the edge, so edges 1 to N
    // after run rises are listed. The model's state is printed 1 ns later,
    // after it has taken the charge of the period just ended.
    bit trace = 1'b0;
    int edge_count = 0;

    always @(posedge clk)
        if (run) begin
            edge_count++;
            if (trace)
                #1 $display("edge %0d %.9e %0d", edge_count, channel.v_int, channel.bit_steering);
        end

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------
    initial begin
        trace = $test$plusargs("edges");
        wait (rst_n);
        @(posedge en);
        fork
            wait (ready);
            #((WAKE + N + 8) * PERIOD);
        join_any
        disable fork;

        // the last edge's state is printed 1 ns after ready rises
        #10;
        if (!ready)
            $fatal(1, "lewt_model_tb: no ready within %0d cycles of en", WAKE + N + 8);
        if (edge_count != N)
            $fatal(1, "lewt_model_tb: %0d decision edges, expected %0d", edge_count, N);
        $display("count = %0d", result);
        $finish;
    end

endmodule
