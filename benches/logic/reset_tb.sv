`timescale 1ns / 1ps

// Reset test of tx_logic: unknown output bits after a reset and a few clocks
module reset_tb;

    logic        clk = 1'b0;
    logic        clk_bus = 1'b0;
    logic        rst_n = 1'b0;
    logic [63:0] word = '0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic        cmp = 1'b0;

    logic [31:0] reg_read_data;
    logic [31:0] d;
    logic        cmp_clk;
    logic        cal_short;
    logic [6:0]  trim;
    logic [7:0]  n;
    logic        mode;
    logic [6:0]  beta;
    logic [6:0]  tap_main;
    logic [4:0]  tap_pre;
    logic [5:0]  tap_post;
    logic [10:0] rep_main;
    logic [10:0] rep_pre;
    logic [10:0] rep_post;
    logic        open_load;
    logic        low_load;
    logic        lock;
    logic        timeout;
    logic        training;

    tx_logic dut (.*);

    // the word clock is made from the bus clock, so both rise together and the bus side samples first
    always #1.6 clk_bus = !clk_bus;
    always @(posedge clk_bus) clk <= !clk;

    wire [144:0] outputs = {reg_read_data, d, cmp_clk, cal_short, trim, n, mode, beta, tap_main, tap_pre,
                            tap_post, rep_main, rep_pre, rep_post, open_load, low_load, lock, timeout,
                            training};

    function automatic int unknown_bits(input logic [144:0] value);
        int count = 0;
        for (int i = 0; i < $bits(value); i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    int worst = 0;

    initial begin
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;

        // sample every clock for a while after the release
        repeat (16) begin
            @(negedge clk);
            if (unknown_bits(outputs) > worst)
                worst = unknown_bits(outputs);
        end

        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
