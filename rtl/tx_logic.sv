`timescale 1ns / 1ps

// Logic of the transmit lane: data source and 64:32 gearbox, registers, comparator clock and
// synchroniser, and the training sequencer with the trim SAR and the replica code dividers.
// While training, the lane sends static ones with FFE off at the mode's main code. After lock the
// per-cable FFE codes load, the replica codes follow them, and the chosen data source goes out.
module tx_logic (
    input  logic        clk,
    input  logic        clk_bus,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    input  logic        cmp,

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
    output logic        training
);

    localparam logic [6:0] MAIN_OFF75 = 7'd86;
    localparam logic [6:0] MAIN_OFF50 = 7'd127;

    logic        rst_sync_n;
    logic        rst_bus_sync_n;
    logic [1:0]  rst_chain;
    logic [1:0]  rst_bus_chain;
    logic [2:0]  divider;
    logic        cmp_meta;
    logic        cmp_sync;
    logic        strobe;
    logic [63:0] prbs_word;
    logic [63:0] source_word;
    logic [63:0] sent_word;
    logic [3:0]  byte_count [8];
    logic [3:0]  byte_ones [8];
    logic [6:0]  ones_now;
    logic [6:0]  ones;
    logic signed [11:0] window;
    logic [4:0]  weight;
    logic        sparse;
    logic        trim_start;
    logic        trim_done;

    logic        cable50;
    logic        ffe_off;
    logic [1:0]  source;
    logic [6:0]  main75;
    logic [4:0]  pre75;
    logic [5:0]  post75;
    logic [6:0]  main50;
    logic [4:0]  pre50;
    logic [5:0]  post50;
    logic [6:0]  beta75;
    logic [6:0]  beta50;
    logic [5:0]  settle;
    logic        track_enable;
    logic        retrain;

    // reset synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_chain <= '0;
        else
            rst_chain <= {rst_chain[0], 1'b1};
    end
    assign rst_sync_n = rst_chain[1];

    always_ff @(posedge clk_bus or negedge rst_n) begin
        if (!rst_n)
            rst_bus_chain <= '0;
        else
            rst_bus_chain <= {rst_bus_chain[0], 1'b1};
    end
    assign rst_bus_sync_n = rst_bus_chain[1];

    // comparator clock and synchroniser
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            divider  <= '0;
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            strobe   <= 1'b0;
        end else begin
            divider  <= divider + 3'd1;
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            strobe   <= divider == 3'd6;
        end
    end

    // The comparator decides on the rising edge of cmp_clk (divider 3 to 4). strobe is high in the
    // clock where divider is 7, when cmp_sync has held that decision for at least one clock.
    assign cmp_clk = divider[2];

    // data source
    prbs_gen prbs (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .enable   (source[0] || source[1]),
        .select31 (source[1]),
        .word     (prbs_word)
    );

    always_comb begin
        if (training)
            source_word = '1;
        else if (source == 2'd1 || source == 2'd2)
            source_word = prbs_word;
        else
            source_word = word;
    end

    gearbox gearbox (
        .clk_word   (clk),
        .clk_bus    (clk_bus),
        .rst_word_n (rst_sync_n),
        .rst_bus_n  (rst_bus_sync_n),
        .word       (source_word),
        .word_q     (sent_word),
        .d          (d)
    );

    // Ones in the filter's window, counted a byte at a time from the word the gearbox holds and summed
    // a clock later. The count is written out as additions, because Icarus 13 miscounts $countones of
    // an indexed part-select.
    always_comb begin
        for (int g = 0; g < 8; g++) begin
            byte_count[g] = '0;
            for (int b = 0; b < 8; b++)
                byte_count[g] = byte_count[g] + {3'd0, sent_word[8 * g + b]};
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            for (int g = 0; g < 8; g++)
                byte_ones[g] <= '0;
        end else begin
            for (int g = 0; g < 8; g++)
                byte_ones[g] <= byte_count[g];
        end
    end

    assign ones_now = ((7'(byte_ones[0]) + 7'(byte_ones[1])) + (7'(byte_ones[2]) + 7'(byte_ones[3])))
                    + ((7'(byte_ones[4]) + 7'(byte_ones[5])) + (7'(byte_ones[6]) + 7'(byte_ones[7])));

    // window holds 16 times the running disparity of the last 16 or so words (about 100 ns, the
    // filter's time constant), so -1024 is no ones and +1024 all ones
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ones   <= '0;
            window <= '0;
            weight <= 5'd8;
            sparse <= 1'b0;
        end else begin
            ones   <= ones_now;
            window <= window + 12'(2 * $signed({1'b0, ones}) - 64) - (window >>> 4);
            weight <= 5'((window + 12'sd1024) >>> 7);
            sparse <= window < -12'sd512;
        end
    end

    // codes to the analog blocks
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            mode     <= 1'b0;
            beta     <= '0;
            // main never sits at code 0, where its tail DAC's output would float above the MOS limit
            tap_main <= MAIN_OFF75;
            tap_pre  <= '0;
            tap_post <= '0;
        end else begin
            mode <= cable50;
            beta <= cable50 ? beta50 : beta75;

            if (training || ffe_off) begin
                tap_main <= cable50 ? MAIN_OFF50 : MAIN_OFF75;
                tap_pre  <= '0;
                tap_post <= '0;
            end else begin
                tap_main <= cable50 ? main50 : main75;
                tap_pre  <= cable50 ? pre50 : pre75;
                tap_post <= cable50 ? post50 : post75;
            end
        end
    end

    replica_code replica_main (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .cable50 (mode),
        .tap     (tap_main),
        .n       (n),
        .beta    (beta),
        .code    (rep_main)
    );

    replica_code replica_pre (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .cable50 (mode),
        .tap     ({2'd0, tap_pre}),
        .n       (n),
        .beta    (beta),
        .code    (rep_pre)
    );

    replica_code replica_post (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .cable50 (mode),
        .tap     ({1'd0, tap_post}),
        .n       (n),
        .beta    (beta),
        .code    (rep_post)
    );

    // training
    trim_sar trim_search (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .start     (trim_start),
        .cmp       (cmp_sync),
        .trim      (trim),
        .cal_short (cal_short),
        .done      (trim_done)
    );

    train_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .cable50      (mode),
        .restart      (retrain),
        .strobe       (strobe),
        .cmp          (cmp_sync),
        .trim_done    (trim_done),
        .settle       (settle),
        .track_enable (track_enable),
        .weight       (weight),
        .sparse       (sparse),
        .trim_start   (trim_start),
        .training     (training),
        .n            (n),
        .open_load    (open_load),
        .low_load     (low_load),
        .lock         (lock),
        .timeout      (timeout)
    );

    lane_regs registers (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .write        (reg_write),
        .address      (reg_address),
        .write_data   (reg_write_data),
        .read_data    (reg_read_data),
        .open_load    (open_load),
        .low_load     (low_load),
        .lock         (lock),
        .timeout      (timeout),
        .training     (training),
        .n            (n),
        .trim         (trim),
        .rep_main     (rep_main),
        .rep_pre      (rep_pre),
        .rep_post     (rep_post),
        .cable50      (cable50),
        .ffe_off      (ffe_off),
        .source       (source),
        .main75       (main75),
        .pre75        (pre75),
        .post75       (post75),
        .main50       (main50),
        .pre50        (pre50),
        .post50       (post50),
        .beta75       (beta75),
        .beta50       (beta50),
        .settle       (settle),
        .track_enable (track_enable),
        .retrain      (retrain)
    );

endmodule
