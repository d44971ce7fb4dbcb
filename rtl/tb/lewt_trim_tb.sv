// =============================================================================
// lewt_trim_tb.sv : logic conversions of given ratios with given trim words
// =============================================================================

`timescale 1ns / 1ps

module lewt_trim_tb;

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
    logic signed [11:0] gain = '0;
    logic               curvature = 1'b0;
    logic               modulator_bit = 1'b0;
    logic               dem = 1'b0;
    wire                en;
    wire                rst_int;
    wire                run;
    wire signed  [13:0] result;
    wire         [3:0]  fraction;
    wire                ready;
    wire         [2:0]  state;

    lewt_control #(.WAKE(WAKE), .N(N)) dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Ideal first-order modulator
    // -------------------------------------------------------------------------
    // The bit is decided at each rising clock edge while run is high, from
    // the charge balance, which starts at the threshold. The logic samples it
    // on the falling edge, as it samples the comparator's latch in the
    // channel.
    real mu = 0.0;
    real balance = 0.0;
    int  ones = 0;

    always @(posedge en) begin
        balance = 0.0;
        ones = 0;
    end

    always @(posedge clk) begin
        #10;
        if (run) begin
            modulator_bit = balance >= 0.0;
            balance += mu - modulator_bit;
            ones += modulator_bit;
        end else begin
            modulator_bit = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Requests
    // -------------------------------------------------------------------------
    // One line "supply temp mu offset gain curvature" a conversion.
    real supplies [$];
    real temps [$];
    real ratios [$];
    int  offsets [$];
    int  gains [$];
    int  curves [$];

    task automatic read_requests(input string path);
        int    file;
        int    fields;
        real   supply;
        real   temp;
        real   ratio;
        int    trim;
        int    gain_word;
        int    curve;
        string line;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "missing request table %s", path);
        while ($fgets(line, file) > 0) begin
            if (line == "\n") continue;
            fields = $sscanf(line, "%f %f %f %d %d %d", supply, temp, ratio, trim, gain_word, curve);
            if (fields != 6 || ratio <= 0.0 || ratio >= 1.0 || trim < -512 || trim > 511
                || gain_word < -2048 || gain_word > 2047 || curve < 0 || curve > 1)
                $fatal(1, "garbled line '%s' in %s", line, path);
            supplies.push_back(supply);
            temps.push_back(temp);
            ratios.push_back(ratio);
            offsets.push_back(trim);
            gains.push_back(gain_word);
            curves.push_back(curve);
        end
        $fclose(file);
        if (ratios.size() == 0) $fatal(1, "no requests in %s", path);
    endtask

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------
    initial begin : sequence_main
        string path;

        if (!$value$plusargs("requests=%s", path)) $fatal(1, "no +requests=PATH");
        read_requests(path);
        #(3 * PERIOD) rst_n = 1'b1;

        foreach (ratios[i]) begin
            mu        = ratios[i];
            offset    = 10'(offsets[i]);
            gain      = 12'(gains[i]);
            curvature = curves[i];
            @(posedge clk) #100 start = 1'b1;
            @(posedge clk) #100 start = 1'b0;
            wait (ready === 1'b1);
            #100;
            if ($isunknown(result) || $isunknown(fraction))
                $fatal(1, "unknown result %b %b", result, fraction);
            $display("reading %.2f %.2f %0d %0d %0d %0d %.4f", supplies[i], temps[i], offsets[i],
                     gains[i], curves[i], ones, result + fraction / 16.0);
        end
        $display("readings = %0d", ratios.size());
        $finish(0);
    end

endmodule
