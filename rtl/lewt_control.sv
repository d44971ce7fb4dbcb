// =============================================================================
// lewt_control.sv : temperature conversion sequencer, counter and trim
// =============================================================================

`timescale 1ns / 1ns

// The modulator bit port is the escaped name \bit because "bit" is a
// SystemVerilog keyword.
module lewt_control #(
    parameter int WAKE       = 64,
    parameter int N          = 4096,
    parameter int C27        = 2091,
    parameter int CURVE_WORD = 1193
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [9:0]  offset,
    input  logic signed [11:0] gain,
    input  logic               curvature,
    input  logic               \bit ,
    input  logic               dem,
    output logic               en,
    output logic               rst_int,
    output logic               run,
    output logic signed [13:0] result,
    output logic        [3:0]  fraction,
    output logic               ready,
    output logic        [2:0]  state
);

    localparam int CYCLE_BITS = $clog2((WAKE > N ? WAKE : N) + 1);
    localparam int COUNT_BITS = $clog2(N + 1);

    // fixed point of the trim arithmetic
    localparam int FRACTION_BITS = 4;
    localparam int CURVE_SHIFT   = 26;
    localparam int GAIN_SHIFT    = 15;
    localparam int STEPS         = 12;

    localparam int CURVE_MAGNITUDE = CURVE_WORD < 0 ? -CURVE_WORD : CURVE_WORD;

    // The state index is the top three bits of the period count, so N must be
    // eight times a power of two.
    localparam int STATE_SHIFT = $clog2(N) - 3;

    if (N < 8 || N != 8 << STATE_SHIFT) begin : n_check
        $error("lewt_control: N is not eight times a power of two");
    end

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
    // Trim arithmetic phases
    // -------------------------------------------------------------------------
    typedef enum logic [1:0] {
        PHASE_IDLE,
        PHASE_SQUARE,
        PHASE_CURVE,
        PHASE_GAIN
    } phase_t;

    phase_t phase;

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

    assign accept = start && !start_last && !en && phase == PHASE_IDLE;

    // -------------------------------------------------------------------------
    // Count and offset
    // -------------------------------------------------------------------------
    logic [CYCLE_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic signed [13:0]    code;
    logic signed [13:0]    x_next;
    logic                  wake_done;
    logic                  run_done;

    assign count_next = count + COUNT_BITS'(sample_valid & sample_bit);
    assign code       = 14'(count_next) - {{4{offset[9]}}, offset};
    assign x_next     = code - 14'(C27);
    assign wake_done  = rst_int && (cycles == CYCLE_BITS'(WAKE - 1));
    assign run_done   = run && (cycles == CYCLE_BITS'(N - 1));

    // -------------------------------------------------------------------------
    // Rotation state
    // -------------------------------------------------------------------------
    // dem is taken with the start request and held for the whole conversion.
    // The state lines are registered, so they change with run at the edge
    // that starts a period and never glitch between Gray neighbours.
    logic       dem_conversion;
    logic [2:0] index_next;
    logic [2:0] state_next;

    assign index_next = 3'((cycles + 1'b1) >> STATE_SHIFT);
    assign state_next = (run && dem_conversion) ? index_next ^ (index_next >> 1) : 3'b000;

    // -------------------------------------------------------------------------
    // Shift-and-add multiplier
    // -------------------------------------------------------------------------
    // The multiplier sits in product_low and leaves it one bit a step as the
    // product's low bits come in. After STEPS steps the product is
    // {product_high, product_low}.
    logic [22:0] multiplicand;
    logic [22:0] product_high;
    logic [11:0] product_low;
    logic [3:0]  step;
    logic [23:0] partial;
    logic [34:0] product_next;

    assign partial      = {1'b0, product_high} + (product_low[0] ? {1'b0, multiplicand} : 24'd0);
    assign product_next = {partial, product_low[11:1]};

    // -------------------------------------------------------------------------
    // Rounded products
    // -------------------------------------------------------------------------
    // Each product is rounded to a sixteenth of a count, halves away from zero.
    logic signed [13:0] x;
    logic        [11:0] x_next_magnitude;
    logic        [12:0] curve_term;
    logic signed [16:0] y;
    logic signed [16:0] y_next;
    logic        [15:0] y_next_magnitude;
    logic        [11:0] gain_magnitude;
    logic               product_negative;
    logic        [12:0] gain_term;
    logic signed [17:0] corrected;

    assign x_next_magnitude = 12'(x_next[13] ? -x_next : x_next);

    assign curve_term = 13'((product_next + (35'd1 << (CURVE_SHIFT - FRACTION_BITS - 1)))
                            >> (CURVE_SHIFT - FRACTION_BITS));

    assign y_next = (17'(x) <<< FRACTION_BITS)
                  + (!curvature       ? 17'sd0
                     : CURVE_WORD < 0 ? -17'(curve_term)
                     :                   17'(curve_term));

    assign y_next_magnitude = 16'(y_next[16] ? -y_next : y_next);
    assign gain_magnitude   = 12'(gain[11] ? -gain : gain);

    assign gain_term = 13'((product_next + (35'd1 << (GAIN_SHIFT - 1))) >> GAIN_SHIFT);

    assign corrected = (18'(C27) <<< FRACTION_BITS) + 18'(y)
                     + (product_negative ? -18'(gain_term) : 18'(gain_term));

    // -------------------------------------------------------------------------
    // Sequence, count and trim
    // -------------------------------------------------------------------------
    // With the gain word zero and the curvature term off the result is the
    // code itself, so ready rises with the end of run as it does without trim
    // arithmetic. Otherwise ready follows the three products.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en               <= 1'b0;
            rst_int          <= 1'b0;
            run              <= 1'b0;
            ready            <= 1'b0;
            cycles           <= '0;
            count            <= '0;
            result           <= '0;
            fraction         <= '0;
            phase            <= PHASE_IDLE;
            step             <= '0;
            x                <= '0;
            y                <= '0;
            multiplicand     <= '0;
            product_high     <= '0;
            product_low      <= '0;
            product_negative <= 1'b0;
            dem_conversion   <= 1'b0;
            state            <= '0;
        end else if (accept) begin
            en             <= 1'b1;
            rst_int        <= 1'b1;
            ready          <= 1'b0;
            cycles         <= '0;
            count          <= '0;
            dem_conversion <= dem;
        end else if (wake_done) begin
            rst_int <= 1'b0;
            run     <= 1'b1;
            cycles  <= '0;
        end else if (run_done && gain == '0 && !curvature) begin
            en       <= 1'b0;
            run      <= 1'b0;
            ready    <= 1'b1;
            result   <= code;
            fraction <= '0;
            state    <= '0;
        end else if (run_done) begin
            en           <= 1'b0;
            run          <= 1'b0;
            state        <= '0;
            phase        <= PHASE_SQUARE;
            step         <= '0;
            x            <= x_next;
            multiplicand <= 23'(x_next_magnitude);
            product_high <= '0;
            product_low  <= x_next_magnitude;
        end else if (en) begin
            cycles  <= cycles + 1'b1;
            count   <= count_next;
            state   <= state_next;
        end else if (phase != PHASE_IDLE) begin
            step                        <= step + 1'b1;
            {product_high, product_low} <= product_next;

            if (step == 4'(STEPS - 1)) begin
                step         <= '0;
                product_high <= '0;
                case (phase)
                    PHASE_SQUARE: begin
                        phase        <= PHASE_CURVE;
                        multiplicand <= 23'(product_next);
                        product_low  <= 12'(CURVE_MAGNITUDE);
                    end
                    PHASE_CURVE: begin
                        phase            <= PHASE_GAIN;
                        y                <= y_next;
                        multiplicand     <= 23'(y_next_magnitude);
                        product_low      <= gain_magnitude;
                        product_negative <= y_next[16] ^ gain[11];
                    end
                    default: begin
                        phase    <= PHASE_IDLE;
                        result   <= corrected[17:4];
                        fraction <= corrected[3:0];
                        ready    <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
