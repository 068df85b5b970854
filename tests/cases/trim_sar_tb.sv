`timescale 1ns / 1ps

// trim_sar against an ideal comparator over pad offsets in quarter trim steps
module trim_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [6:0] trim;
    logic       cal_short;
    logic       done;
    int         offset;
    int         expected;
    int         errors = 0;
    int         searches = 0;

    trim_sar dut (.*);

    always #3.2 clk = !clk;

    // q = 1 when the offset is above the trim's correction, quarter steps
    assign cmp = offset - 4 * (int'(trim) - 64) > 0;

    initial begin
        for (offset = -300; offset <= 300; offset += 7) begin
            rst_n = 1'b0;
            #20 rst_n = 1'b1;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(negedge clk);
            if (!cal_short)
                errors++;
            wait (done);

            // the highest code that leaves q at 1, within the range
            expected = 64 + ((offset - 1) >>> 2);
            if (expected < 0)
                expected = 0;
            if (expected > 127)
                expected = 127;
            if (trim != expected || cal_short)
                errors++;
            searches++;
        end

        $display("searches = %0d", searches);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
