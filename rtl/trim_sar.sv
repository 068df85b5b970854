`timescale 1ns / 1ps

// Comparator offset trim by successive approximation, MSB first, from the no-trim code 64.
// A rising start shorts the filter outputs (cal_short), waits for the short to settle, then tries
// each bit in turn: set it, wait SETTLE clocks, and keep it when cmp is still 1, because a higher
// code subtracts from the comparator's input. done stays high with the result until the next start.
module trim_sar #(
    parameter int SETTLE = 24,
    parameter int SHORT_WAIT = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal_short,
    output logic       done
);

    localparam int COUNT_WIDTH = $clog2((SHORT_WAIT > SETTLE ? SHORT_WAIT : SETTLE) + 1);

    logic                   start_seen;
    logic                   busy;
    logic [2:0]             bit_index;
    logic [COUNT_WIDTH-1:0] wait_count;

    // a held start runs one search only
    wire start_edge = start && !start_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            busy       <= 1'b0;
            bit_index  <= 3'd6;
            wait_count <= '0;
            trim       <= 7'd64;
            cal_short  <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;

            if (start_edge) begin
                busy       <= 1'b1;
                bit_index  <= 3'd6;
                wait_count <= COUNT_WIDTH'(SHORT_WAIT);
                trim       <= 7'd64;
                cal_short  <= 1'b1;
                done       <= 1'b0;
            end else if (busy) begin
                if (wait_count != 0) begin
                    wait_count <= wait_count - 1'b1;
                end else begin
                    // decide the trial bit
                    if (!cmp)
                        trim[bit_index] <= 1'b0;

                    if (bit_index == 3'd0) begin
                        busy      <= 1'b0;
                        cal_short <= 1'b0;
                        done      <= 1'b1;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index  <= bit_index - 3'd1;
                        wait_count <= COUNT_WIDTH'(SETTLE);
                    end
                end
            end
        end
    end

endmodule
