// =============================================================================
// lewt_control.sv : temperature conversion sequencer and counter
// =============================================================================

`timescale 1ns / 1ns

// The modulator bit port is the escaped name \bit because "bit" is a
// SystemVerilog keyword.
module lewt_control #(
    parameter int WAKE = 64,
    parameter int N    = 4096
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [9:0]  offset,
    input  logic               \bit ,
    output logic               en,
    output logic               rst_int,
    output logic               run,
    output logic signed [13:0] result,
    output logic               ready
);

    localparam int CYCLE_BITS = $clog2((WAKE > N ? WAKE : N) + 1);
    localparam int COUNT_BITS = $clog2(N + 1);

    // -------------------------------------------------------------------------
    // Falling-edge sample
    // -------------------------------------------------------------------------
    // A sample is valid when run was high at this falling edge, so exactly N
    // samples fall inside the window that run opens.
    logic sample_bit;
    logic sample_valid;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_bit   <= 1'b0;
            sample_valid <= 1'b0;
        end else begin
            sample_bit   <= \bit ;
            sample_valid <= run;
        end
    end

    // -------------------------------------------------------------------------
    // Start edge
    // -------------------------------------------------------------------------
    // start_last resets high, so a start already high at reset release is not
    // taken as a request.
    logic start_last;
    logic accept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b1;
        else        start_last <= start;
    end

    assign accept = start && !start_last && !en;

    // -------------------------------------------------------------------------
    // Sequence and count
    // -------------------------------------------------------------------------
    logic [CYCLE_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic signed [13:0]    code;
    logic                  wake_done;
    logic                  run_done;

    assign count_next = count + COUNT_BITS'(sample_valid & sample_bit);
    assign code       = 14'(count_next) - {{4{offset[9]}}, offset};
    assign wake_done  = rst_int && (cycles == CYCLE_BITS'(WAKE - 1));
    assign run_done   = run && (cycles == CYCLE_BITS'(N - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            rst_int <= 1'b0;
            run     <= 1'b0;
            ready   <= 1'b0;
            cycles  <= '0;
            count   <= '0;
            result  <= '0;
        end else if (accept) begin
            en      <= 1'b1;
            rst_int <= 1'b1;
            ready   <= 1'b0;
            cycles  <= '0;
            count   <= '0;
        end else if (wake_done) begin
            rst_int <= 1'b0;
            run     <= 1'b1;
            cycles  <= '0;
        end else if (run_done) begin
            en      <= 1'b0;
            run     <= 1'b0;
            ready   <= 1'b1;
            result  <= code;
        end else if (en) begin
            cycles  <= cycles + 1'b1;
            count   <= count_next;
        end
    end

endmodule
