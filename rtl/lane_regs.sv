`timescale 1ns / 1ps

// Control and status registers of the lane, 32 bits wide, written and read on the word clock.
// A write that changes the cable or the FFE-off bit, or a 1 written to the retrain bit, asks the
// sequencer to train again.
module lane_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    // status and codes, read only
    input  logic        open_load,
    input  logic        low_load,
    input  logic        lock,
    input  logic        timeout,
    input  logic        training,
    input  logic [7:0]  n,
    input  logic [6:0]  trim,
    input  logic [10:0] rep_main,
    input  logic [10:0] rep_pre,
    input  logic [10:0] rep_post,

    // settings
    output logic        cable50,
    output logic        ffe_off,
    output logic [1:0]  source,
    output logic [6:0]  main75,
    output logic [4:0]  pre75,
    output logic [5:0]  post75,
    output logic [6:0]  main50,
    output logic [4:0]  pre50,
    output logic [5:0]  post50,
    output logic [6:0]  beta75,
    output logic [6:0]  beta50,
    output logic [5:0]  settle,
    output logic        track_enable,
    output logic        retrain
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] FFE75   = 3'd1;
    localparam logic [2:0] FFE50   = 3'd2;
    localparam logic [2:0] BETA    = 3'd3;
    localparam logic [2:0] LOOP    = 3'd4;
    localparam logic [2:0] STATUS  = 3'd5;
    localparam logic [2:0] REPLICA = 3'd6;
    localparam logic [2:0] REPPOST = 3'd7;

    wire mode_change = write && address == CONTROL
                       && (write_data[0] != cable50 || write_data[1] != ffe_off);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cable50      <= 1'b0;
            ffe_off      <= 1'b0;
            source       <= 2'd0;
            main75       <= 7'd59;
            pre75        <= 5'd6;
            post75       <= 6'd31;
            main50       <= 7'd98;
            pre50        <= 5'd0;
            post50       <= 6'd46;
            beta75       <= 7'd92;
            beta50       <= 7'd64;
            settle       <= 6'd12;
            track_enable <= 1'b1;
            retrain      <= 1'b0;
        end else begin
            retrain <= mode_change || (write && address == CONTROL && write_data[8]);

            if (write) begin
                case (address)
                    CONTROL: begin
                        cable50 <= write_data[0];
                        ffe_off <= write_data[1];
                        source  <= write_data[3:2];
                    end
                    FFE75: begin
                        main75 <= write_data[6:0];
                        pre75  <= write_data[12:8];
                        post75 <= write_data[21:16];
                    end
                    FFE50: begin
                        main50 <= write_data[6:0];
                        pre50  <= write_data[12:8];
                        post50 <= write_data[21:16];
                    end
                    BETA: begin
                        beta75 <= write_data[6:0];
                        beta50 <= write_data[14:8];
                    end
                    LOOP: begin
                        settle       <= write_data[5:0];
                        track_enable <= write_data[8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // reads, one clock after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL: read_data <= {28'd0, source, ffe_off, cable50};
                FFE75:   read_data <= {10'd0, post75, 3'd0, pre75, 1'b0, main75};
                FFE50:   read_data <= {10'd0, post50, 3'd0, pre50, 1'b0, main50};
                BETA:    read_data <= {17'd0, beta50, 1'b0, beta75};
                LOOP:    read_data <= {23'd0, track_enable, 2'd0, settle};
                STATUS:  read_data <= {9'd0, trim, n, 3'd0, training, timeout, lock, low_load, open_load};
                REPLICA: read_data <= {5'd0, rep_pre, 5'd0, rep_main};
                REPPOST: read_data <= {21'd0, rep_post};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
