`timescale 1ns / 1ps

// Training sequencer of the termination loop. After reset or restart it runs the comparator trim,
// finds n by SAR with 16 votes a trial, and then tracks n one code per majority of 8 decisions.
// Each tracking decision first checks the rails (16 decisions below the mode's replica floor or at
// 255 raise OPEN or LOW) and then the lock rule (off both rails, an up and a down among the last 32).
// After the first lock the lane goes to mission mode, where decisions are skipped below 25% ones and
// weighted by the ones in the filter's window.
module train_seq #(
    parameter int TIMEOUT_CYCLES = 23438
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cable50,
    input  logic       restart,
    input  logic       strobe,
    input  logic       cmp,
    input  logic       trim_done,
    input  logic [5:0] settle,
    input  logic       track_enable,
    input  logic [4:0] weight,
    input  logic       sparse,
    output logic       trim_start,
    output logic       training,
    output logic [7:0] n,
    output logic       open_load,
    output logic       low_load,
    output logic       lock,
    output logic       timeout
);

    typedef enum logic [2:0] {START, TRIM_ARM, TRIM, RELEASE, SEARCH, TRACK} state_t;

    localparam int TIMER_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    // Below the floors of replica_code the replica codes stop following n, and a load too large to
    // match there finds only a false balance, so n below the floor counts as the open rail.
    localparam logic [7:0] FLOOR75 = 8'd64;
    localparam logic [7:0] FLOOR50 = 8'd96;

    state_t                 state;
    logic                   mission;
    logic [5:0]             wait_count;
    logic [2:0]             bit_index;
    logic [4:0]             votes;
    logic [4:0]             vote_count;
    logic signed [5:0]      step_sum;
    logic                   up;
    logic                   down;
    logic                   move_up;
    logic                   move_down;
    logic [2:0]             phase;
    logic [30:0]            up_history;
    logic [30:0]            down_history;
    logic [5:0]             decisions;
    logic [4:0]             rail_count;
    logic                   ever_locked;
    logic [TIMER_WIDTH-1:0] timer;

    assign training = !mission;

    // votes gathered so far and this strobe's
    wire [4:0] votes_now = votes + {4'd0, cmp};

    // A tracking decision takes three clocks after its last vote: accumulate, step n, then the
    // rail and lock rules on the new n. The next strobe is five clocks away.
    wire signed [5:0] step_weight = mission ? $signed({1'b0, weight}) : 6'sd16;
    wire signed [5:0] step_next   = up ? step_sum + step_weight : down ? step_sum - step_weight : step_sum;
    wire              stepping    = track_enable || !mission;
    wire              step_up     = stepping && step_next >= 6'sd16;
    wire              step_down   = stepping && step_next <= -6'sd16;

    wire        open_rail = n < (cable50 ? FLOOR50 : FLOOR75);
    wire        at_rail   = open_rail || n == 8'd255;
    wire        rail_hit  = at_rail && rail_count >= 5'd15;
    wire [31:0] up_next   = {up_history, up};
    wire [31:0] down_next = {down_history, down};
    wire        lock_rule = !at_rail && decisions >= 6'd31 && |up_next && |down_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            trim_start   <= 1'b0;
            mission      <= 1'b0;
            n            <= 8'd0;
            wait_count   <= '0;
            bit_index    <= '0;
            votes        <= '0;
            vote_count   <= '0;
            step_sum     <= '0;
            up           <= 1'b0;
            down         <= 1'b0;
            move_up      <= 1'b0;
            move_down    <= 1'b0;
            phase        <= '0;
            up_history   <= '0;
            down_history <= '0;
            decisions    <= '0;
            rail_count   <= '0;
            open_load    <= 1'b0;
            low_load     <= 1'b0;
            lock         <= 1'b0;
            ever_locked  <= 1'b0;
            timeout      <= 1'b0;
            timer        <= '0;
        end else if (restart) begin
            state        <= START;
            trim_start   <= 1'b0;
            mission      <= 1'b0;
            phase        <= '0;
            n            <= 8'd0;
            open_load    <= 1'b0;
            low_load     <= 1'b0;
            lock         <= 1'b0;
            ever_locked  <= 1'b0;
            timeout      <= 1'b0;
            timer        <= '0;
        end else begin
            trim_start <= state == START;

            // time-out until the first lock
            if (!ever_locked && !timeout) begin
                if (timer == TIMER_WIDTH'(TIMEOUT_CYCLES - 1))
                    timeout <= 1'b1;
                timer <= timer + 1'b1;
            end

            case (state)
                START: state <= TRIM_ARM;

                // trim_sar clears done on the clock that takes start
                TRIM_ARM: state <= TRIM;

                TRIM: begin
                    if (trim_done) begin
                        state      <= RELEASE;
                        wait_count <= settle;
                    end
                end

                // filters leave the short before the first trial
                RELEASE: begin
                    if (strobe) begin
                        if (wait_count != 0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state      <= SEARCH;
                            n          <= 8'd128;
                            bit_index  <= 3'd7;
                            wait_count <= settle;
                            votes      <= '0;
                            vote_count <= '0;
                        end
                    end
                end

                // SAR over n, keep a bit on a majority of ones
                SEARCH: begin
                    if (strobe) begin
                        if (wait_count != 0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if (vote_count != 5'd15) begin
                            votes      <= votes_now;
                            vote_count <= vote_count + 1'b1;
                        end else begin
                            votes      <= '0;
                            vote_count <= '0;
                            wait_count <= settle;

                            if (bit_index == 3'd0) begin
                                n[0]         <= votes_now > 5'd8;
                                state        <= TRACK;
                                step_sum     <= '0;
                                up_history   <= '0;
                                down_history <= '0;
                                decisions    <= '0;
                                rail_count   <= '0;
                                wait_count   <= '0;
                                phase        <= '0;
                            end else begin
                                n[bit_index]     <= votes_now > 5'd8;
                                n[bit_index - 1] <= 1'b1;
                                bit_index        <= bit_index - 1'b1;
                            end
                        end
                    end
                end

                TRACK: begin
                    phase <= {phase[1:0], 1'b0};

                    // below 25% ones the comparator sees mostly its own offset, so such decisions are dropped
                    if (strobe && wait_count != 0) begin
                        wait_count <= wait_count - 1'b1;
                    end else if (strobe && !(mission && sparse)) begin
                        if (vote_count != 5'd7) begin
                            votes      <= votes_now;
                            vote_count <= vote_count + 1'b1;
                        end else begin
                            votes      <= '0;
                            vote_count <= '0;
                            up         <= votes_now >= 5'd5;
                            down       <= votes_now <= 5'd3;
                            phase[0]   <= 1'b1;
                        end
                    end

                    if (phase[0]) begin
                        move_up   <= step_up;
                        move_down <= step_down;
                        step_sum  <= !stepping ? 6'sd0 : step_up ? step_next - 6'sd16
                                   : step_down ? step_next + 6'sd16 : step_next;
                    end

                    if (phase[1]) begin
                        if (move_up && n != 8'd255)
                            n <= n + 8'd1;
                        else if (move_down && n != 8'd0)
                            n <= n - 8'd1;
                    end

                    if (phase[2]) begin
                        up_history   <= up_next[30:0];
                        down_history <= down_next[30:0];
                        if (decisions != 6'd32)
                            decisions <= decisions + 1'b1;

                        // Rail rule ahead of the lock rule. Votes taken at a rail are dropped from the
                        // lock history, or the downs taken below the floor would let lock rise as soon
                        // as a cable put back lifts n over it.
                        if (at_rail) begin
                            up_history   <= '0;
                            down_history <= '0;
                            decisions    <= '0;
                            if (rail_count != 5'd16)
                                rail_count <= rail_count + 1'b1;
                            if (rail_hit) begin
                                open_load <= open_rail;
                                low_load  <= n == 8'd255;
                                lock      <= 1'b0;
                            end
                        end else begin
                            rail_count <= '0;
                            open_load  <= 1'b0;
                            low_load   <= 1'b0;
                            if (lock_rule) begin
                                lock        <= 1'b1;
                                ever_locked <= 1'b1;

                                // the FFE codes load now, so let the filters settle again
                                if (!mission) begin
                                    mission    <= 1'b1;
                                    wait_count <= settle;
                                    step_sum   <= '0;
                                end
                            end
                        end
                    end
                end

                default: state <= START;
            endcase
        end
    end

endmodule
