// =============================================================================
// lewt_model_tb.sv : one conversion of the logic around the channel model
// =============================================================================

`timescale 1ns / 1ps

// Clock, reset and start follow the channel bench, so the model's conversion
// starts on the same edges as the transistor run.
module lewt_model_tb;

    parameter int N    = 128;
    parameter int WAKE = 64;

    localparam time PERIOD     = 1000;
    localparam int  ARITHMETIC = 36;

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

    lewt_control #(.WAKE(WAKE), .N(N)) control (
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
    // Followed bits
    // -------------------------------------------------------------------------
    // +follow=BITS holds one 0 or 1 for each period, the first period first.
    // The SR latch is forced to these bits at the model's own bit delay, so
    // that the model integrates another run's bit sequence. The model's own
    // decisions are still taken and printed.
    string follow_bits = "";
    bit    follow = 1'b0;
    logic  followed = 1'b0;
    int    follow_edge = 0;

    initial
        if ($value$plusargs("follow=%s", follow_bits)) begin
            if (follow_bits.len() != N)
                $fatal(1, "lewt_model_tb: %0d bits to follow, expected %0d", follow_bits.len(), N);
            for (int k = 0; k < N; k++)
                if (follow_bits[k] != "0" && follow_bits[k] != "1")
                    $fatal(1, "lewt_model_tb: bit %0d to follow is not 0 or 1", k);
            follow = 1'b1;
            force channel.latch = followed;
        end

    task automatic follow_bit(input int index);
        #(channel.t_bit * 1e9);
        followed = follow_bits[index] == "1";
    endtask

    always @(posedge run)
        if (follow) follow_bit(0);

    always @(posedge clk)
        if (follow && run) begin
            follow_edge++;
            if (follow_edge < N) fork follow_bit(follow_edge); join_none
        end

    always @(negedge run) followed = 1'b0;

    // -------------------------------------------------------------------------
    // Decision edges
    // -------------------------------------------------------------------------
    // run is read before the logic's own update at the edge, so edges 1 to N
    // after run rises are listed. The model's state is printed 1 ns later,
    // after it has taken the charge of the period just ended, with the bit
    // that steered that period and the model's own decision at the edge.
    bit trace = 1'b0;
    int edge_count = 0;

    always @(posedge clk)
        if (run) begin
            edge_count++;
            if (trace)
                #1 $display("edge %0d %.9e %0d %0d", edge_count, channel.v_int, channel.bit_steering,
                    channel.decision);
        end

    // -------------------------------------------------------------------------
    // Trim words
    // -------------------------------------------------------------------------
    // +offset=, +gain= and +curvature= set the words, zero by default.
    // +dem or +dem=1 rotates the states through the conversion.
    int word = 0;

    initial begin
        if ($value$plusargs("offset=%d", word)) offset = 10'(word);
        if ($value$plusargs("gain=%d", word)) gain = 12'(word);
        if ($value$plusargs("curvature=%d", word)) curvature = word != 0;
        if ($value$plusargs("dem=%d", word)) dem = word != 0;
        else if ($test$plusargs("dem")) dem = 1'b1;
    end

    // ones and state periods as the logic samples them
    int ones = 0;
    int state_periods [8];

    always @(negedge clk)
        if (run) begin
            ones += modulator_bit;
            state_periods[channel.state_index]++;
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
            #((WAKE + N + ARITHMETIC + 8) * PERIOD);
        join_any
        disable fork;

        // the last edge's state is printed 1 ns after ready rises
        #10;
        if (!ready)
            $fatal(1, "lewt_model_tb: no ready within %0d cycles of en", WAKE + N + ARITHMETIC + 8);
        if (edge_count != N)
            $fatal(1, "lewt_model_tb: %0d decision edges, expected %0d", edge_count, N);
        if (offset == 0 && gain == 0 && !curvature && result != ones)
            $fatal(1, "lewt_model_tb: result %0d with zero words, %0d ones", result, ones);
        foreach (state_periods[k])
            if (state_periods[k] != (dem ? N / 8 : k == 0 ? N : 0))
                $fatal(1, "lewt_model_tb: %0d periods in state %0d with dem %0d", state_periods[k], k, dem);
        $display("dem = %0d", dem);
        $display("count = %0d", ones);
        $display("reading = %.4f", result + fraction / 16.0);
        $finish;
    end

endmodule
