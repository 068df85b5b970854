`timescale 1ns / 1ps

// 64:32 gearbox. The low half-word leaves in the first bus cycle after the word is taken, the high half
// in the second. The bus clock is twice the word clock and rises with it, so a toggle from the word
// domain tells the bus side which half is due.
module gearbox (
    input  logic        clk_word,
    input  logic        clk_bus,
    input  logic        rst_word_n,
    input  logic        rst_bus_n,
    input  logic [63:0] word,
    output logic [63:0] word_q,
    output logic [31:0] d
);

    logic        phase_word;
    logic        phase_bus;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            word_q     <= '0;
            phase_word <= 1'b0;
        end else begin
            word_q     <= word;
            phase_word <= !phase_word;
        end
    end

    // word_q to d is a half-word-period path, launched on clk_word and caught on the next clk_bus edge
    always_ff @(posedge clk_bus or negedge rst_bus_n) begin
        if (!rst_bus_n) begin
            phase_bus <= 1'b0;
            d         <= '0;
        end else begin
            phase_bus <= phase_word;
            d         <= (phase_word != phase_bus) ? word_q[31:0] : word_q[63:32];
        end
    end

endmodule
