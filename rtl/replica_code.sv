`timescale 1ns / 1ps

// Replica tail code round(8 c (n0 / m + beta / 128)) for one tap, with m = max(n, 64) at 75 ohm and
// m = max(n, 96) at 50 ohm. With n0 = 56 this is floor((c (7168 + beta m) + 8 m) / 16 / m). Both
// products are formed by shift and add, a bit of the 7-bit factor a clock, and the quotient by long
// division, a bit a clock, so no adder is wider than 17 bits. A pass takes 28 clocks and starts
// again at once, or two clocks after m, c or beta change.
module replica_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cable50,
    input  logic [6:0]  tap,
    input  logic [7:0]  n,
    input  logic [6:0]  beta,
    output logic [10:0] code
);

    typedef enum logic [2:0] {LOAD, BETA_N, OFFSET, PRODUCT, SETUP, DIVIDE} step_t;

    localparam logic [15:0] N0_SCALED = 16'd7168;

    // Below the floor the codes stay at those of the floor, because an open pad walks n to 0 and the
    // replica current there would pull REP low enough to put the REP-side termination device over its
    // V_CE limit. Each floor sits about 27% under its mode's lowest match code, and the code is then
    // at most 1897, so it needs no saturation.
    localparam logic [7:0] FLOOR75 = 8'd64;  // lowest match 87, Q15 at most 1.92 V on an open pad
    localparam logic [7:0] FLOOR50 = 8'd96;  // lowest match 132, Q17 at most 1.91 V, where 64 gave 2.22 V

    step_t       step;
    logic [6:0]  tap_q;
    logic [7:0]  n_q;
    logic [6:0]  beta_q;
    logic [3:0]  count;
    logic [6:0]  factor;
    logic [15:0] multiplicand;
    logic [15:0] high;
    logic [6:0]  low;
    logic [7:0]  partial;
    logic [10:0] dividend_low;
    logic [9:0]  quotient;
    logic        changed;

    wire [7:0] floor_n   = cable50 ? FLOOR50 : FLOOR75;
    wire [7:0] n_floored = n < floor_n ? floor_n : n;

    // one step of an LSB-first serial multiply: add on the high part, then shift right
    wire [16:0] sum = {1'b0, high} + (factor[0] ? {1'b0, multiplicand} : 17'd0);

    // one step of long division by n
    wire [8:0] trial = {partial, dividend_low[10]};
    wire [9:0] remainder = {1'b0, trial} - {2'b0, n_q};
    wire       fits = !remainder[9];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= LOAD;
            tap_q        <= '0;
            n_q          <= '0;
            beta_q       <= '0;
            count        <= '0;
            factor       <= '0;
            multiplicand <= '0;
            high         <= '0;
            low          <= '0;
            partial      <= '0;
            dividend_low <= '0;
            quotient     <= '0;
            code         <= '0;
            changed      <= 1'b0;
        end else if (step != LOAD && changed) begin
            step    <= LOAD;
            changed <= 1'b0;
        end else begin
            // a change of the inputs restarts the pass a clock later
            changed <= tap != tap_q || n_floored != n_q || beta != beta_q;

            case (step)
                LOAD: begin
                    tap_q        <= tap;
                    n_q          <= n_floored;
                    beta_q       <= beta;
                    factor       <= beta;
                    multiplicand <= {8'd0, n_floored};
                    high         <= '0;
                    low          <= '0;
                    count        <= 4'd6;
                    step         <= BETA_N;
                end

                // beta n, 15 bits in high and low
                BETA_N: begin
                    high   <= sum[16:1];
                    low    <= {sum[0], low[6:1]};
                    factor <= factor >> 1;
                    count  <= count - 4'd1;
                    if (count == 4'd0)
                        step <= OFFSET;
                end

                // 7168 + beta n, and 8 n preset in the high part, where it comes out added to the product
                OFFSET: begin
                    multiplicand <= N0_SCALED + {high[7:0], low};
                    factor       <= tap_q;
                    high         <= {5'd0, n_q, 3'd0};
                    low          <= '0;
                    count        <= 4'd6;
                    step         <= PRODUCT;
                end

                // c (7168 + beta n) + 8 n, 23 bits in high and low
                PRODUCT: begin
                    high   <= sum[16:1];
                    low    <= {sum[0], low[6:1]};
                    factor <= factor >> 1;
                    count  <= count - 4'd1;
                    if (count == 4'd0)
                        step <= SETUP;
                end

                // The dividend is {high, low} >> 4, 19 bits. A quotient below 2048 keeps its top
                // 8 bits below n, as restoring division needs.
                SETUP: begin
                    if (tap_q == 7'd0) begin
                        code <= '0;
                        step <= LOAD;
                    end else begin
                        partial      <= high[15:8];
                        dividend_low <= {high[7:0], low[6:4]};
                        quotient     <= '0;
                        count        <= 4'd10;
                        step         <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    partial      <= fits ? remainder[7:0] : trial[7:0];
                    dividend_low <= dividend_low << 1;
                    quotient     <= {quotient[8:0], fits};
                    count        <= count - 4'd1;
                    if (count == 4'd0) begin
                        code <= {quotient, fits};
                        step <= LOAD;
                    end
                end

                default: step <= LOAD;
            endcase
        end
    end

endmodule
