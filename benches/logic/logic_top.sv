`timescale 1ns / 1ps

// cocotb top: tx_logic with its clocks, a seeded data source of set density, and counters of the
// ones that leave on the bus
module logic_top (
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        cmp,
    input  logic [8:0]  density,
    input  logic [31:0] data_seed,
    input  logic        rc_cable50,
    input  logic [6:0]  rc_tap,
    input  logic [7:0]  rc_n,
    input  logic [6:0]  rc_beta,

    output logic        clk,
    output logic        clk_bus,
    output logic [31:0] reg_read_data,
    output logic [31:0] d,
    output logic        cmp_clk,
    output logic        cal_short,
    output logic [6:0]  trim,
    output logic [7:0]  n,
    output logic        mode,
    output logic [6:0]  beta,
    output logic [6:0]  tap_main,
    output logic [4:0]  tap_pre,
    output logic [5:0]  tap_post,
    output logic [10:0] rep_main,
    output logic [10:0] rep_pre,
    output logic [10:0] rep_post,
    output logic        open_load,
    output logic        low_load,
    output logic        lock,
    output logic        timeout,
    output logic        training,
    output logic [31:0] ones_total,
    output logic [31:0] bits_total,
    output logic [10:0] rc_code
);

    logic [63:0] word = '0;
    integer      seed = 1;

    initial begin
        clk        = 1'b0;
        clk_bus    = 1'b0;
        ones_total = '0;
        bits_total = '0;
    end

    // the word clock is made from the bus clock, so both rise together and the bus side samples first
    always #1.6 clk_bus = !clk_bus;
    always @(posedge clk_bus) clk <= !clk;

    // each bit is a one with probability density / 256, from a seed taken in reset
    always @(posedge clk) begin
        if (!rst_n)
            seed = data_seed;
        else
            for (int i = 0; i < 64; i++)
                word[i] <= ($random(seed) & 255) < density;
    end

    always @(posedge clk_bus) begin
        ones_total <= ones_total + $countones(d);
        bits_total <= bits_total + 32;
    end

    tx_logic dut (
        .clk            (clk),
        .clk_bus        (clk_bus),
        .rst_n          (rst_n),
        .word           (word),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .cmp            (cmp),
        .d              (d),
        .cmp_clk        (cmp_clk),
        .cal_short      (cal_short),
        .trim           (trim),
        .n              (n),
        .mode           (mode),
        .beta           (beta),
        .tap_main       (tap_main),
        .tap_pre        (tap_pre),
        .tap_post       (tap_post),
        .rep_main       (rep_main),
        .rep_pre        (rep_pre),
        .rep_post       (rep_post),
        .open_load      (open_load),
        .low_load       (low_load),
        .lock           (lock),
        .timeout        (timeout),
        .training       (training)
    );

    // a spare divider for the replica code sweep
    replica_code divider (
        .clk     (clk),
        .rst_n   (rst_n),
        .cable50 (rc_cable50),
        .tap     (rc_tap),
        .n       (rc_n),
        .beta    (rc_beta),
        .code    (rc_code)
    );

endmodule
