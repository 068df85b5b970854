`timescale 1ns / 1ps

// 64-bit parallel PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), bit 0 of a word first.
// Both registers start from all ones, and each word carries the next 64 bits of the serial sequence.
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        select31,
    output logic [63:0] word
);

    // state bit j holds the bit sent j + 1 UI ago
    logic [6:0]  state7;
    logic [30:0] state31;

    // serial sequences, oldest bit at index 0
    logic [70:0] seq7;
    logic [94:0] seq31;

    for (genvar j = 0; j < 7; j++) begin : history7
        assign seq7[j] = state7[6 - j];
    end

    for (genvar j = 0; j < 31; j++) begin : history31
        assign seq31[j] = state31[30 - j];
    end

    for (genvar i = 0; i < 64; i++) begin : recursion
        assign seq7[i + 7]   = seq7[i + 1] ^ seq7[i];
        assign seq31[i + 31] = seq31[i + 3] ^ seq31[i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state7  <= '1;
            state31 <= '1;
            word    <= '0;
        end else if (enable) begin
            for (int j = 0; j < 7; j++)
                state7[j] <= seq7[70 - j];
            for (int j = 0; j < 31; j++)
                state31[j] <= seq31[94 - j];
            word <= select31 ? seq31[94:31] : seq7[70:7];
        end
    end

endmodule
