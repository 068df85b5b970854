`timescale 1ns / 1ps

// Logic side of the comparator bench: the word clock, the comparator clock and synchroniser as in
// tx_logic, and the trim search started once at START_NS.
module comparator_bench #(
    parameter real START_NS = 10000.0
) (
    input  logic       cmp,
    output logic       cmp_clk,
    output logic       cal_short,
    output logic [6:0] trim,
    output logic       done
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [2:0] divider;
    logic       cmp_meta;
    logic       cmp_sync;

    // 156.25 MHz word clock
    always #3.2 clk = ~clk;

    initial begin
        #20 rst_n = 1'b1;
        #(START_NS - 20.0) start = 1'b1;
    end

    // comparator clock and two-flop synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divider  <= '0;
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            divider  <= divider + 3'd1;
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    assign cmp_clk = divider[2];

    trim_sar trim_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .cmp       (cmp_sync),
        .trim      (trim),
        .cal_short (cal_short),
        .done      (done)
    );

endmodule
