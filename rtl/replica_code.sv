`timescale 1ns / 1ps

// Replica tail code round(8 c (n0 / n + beta / 128)) for one tap, saturated to 11 bits.
// With n0 = 56 this is (7168 c + c beta n) / (16 n), rounded half up, which equals the rounded
// numerator shifted down by 4 and divided by n. The quotient comes from a restoring division, one bit
// a clock, and the module recomputes without pause, so the code follows n, c and beta within 16 clocks.
module replica_code #(
    parameter int N0 = 56
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  tap,
    input  logic [7:0]  n,
    input  logic [6:0]  beta,
    output logic [10:0] code
);

    typedef enum logic [1:0] {LOAD, PRODUCT, DIVIDE} step_t;

    step_t       step;
    logic [6:0]  tap_q;
    logic [7:0]  n_q;
    logic [6:0]  beta_q;
    logic [14:0] beta_n;
    logic [19:0] remainder;
    logic [7:0]  divisor;
    logic [10:0] quotient;
    logic [3:0]  bit_index;

    wire [19:0] shifted = 20'(divisor) << bit_index;
    wire        fits    = remainder >= shifted;
    wire [11:0] quotient_next = {quotient, fits};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= LOAD;
            tap_q     <= '0;
            n_q       <= '0;
            beta_q    <= '0;
            beta_n    <= '0;
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            bit_index <= '0;
            code      <= '0;
        end else begin
            case (step)
                LOAD: begin
                    tap_q  <= tap;
                    n_q    <= n;
                    beta_q <= beta;
                    step   <= PRODUCT;
                end

                PRODUCT: begin
                    beta_n    <= beta_q * n_q;
                    divisor   <= n_q;
                    remainder <= '0;
                    quotient  <= '0;
                    bit_index <= 4'd12;
                    step      <= DIVIDE;
                end

                DIVIDE: begin
                    // first pass forms the rounded dividend, then one quotient bit a clock
                    if (bit_index == 4'd12) begin
                        remainder <= 20'((tap_q * (24'(N0 * 128) + 24'(beta_n)) + {13'd0, n_q, 3'd0}) >> 4);
                        bit_index <= 4'd11;
                    end else begin
                        if (fits)
                            remainder <= remainder - shifted;
                        quotient <= quotient_next[10:0];

                        if (bit_index == 4'd0) begin
                            step <= LOAD;
                            if (tap_q == 7'd0)
                                code <= '0;
                            else if (quotient_next[11])
                                code <= 11'h7ff;
                            else
                                code <= quotient_next[10:0];
                        end else begin
                            bit_index <= bit_index - 4'd1;
                        end
                    end
                end

                default: step <= LOAD;
            endcase
        end
    end

endmodule
