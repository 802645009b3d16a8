// Peak search for the tank bank code. After enable and a settling wait, in which
// both holds follow the first code, we
// binary-search the slope of the gain curve: each step holds the detector level
// of code m on A and of code m + 1 on B, then strobes the comparator once in each
// input order. Two agreeing strobes move lo or hi toward the code with the lower
// held voltage (more gain), two contradicting ones mean a tie and stop at m.
// Once done is set the machine stops its own clock, because the 48th and 49th
// harmonics of 50 MHz fall in the band; reset starts it again.

`timescale 1ns / 1ps

module peak_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       decide,
    output logic [3:0] code,
    output logic       track_a,
    output logic       track_b,
    output logic       swap,
    output logic       strobe,
    output logic       done
);

    localparam logic [3:0] SETTLE_CYCLES = 4'd8;
    localparam logic [3:0] TRACK_CYCLES  = 4'd3;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        HOLD_A,
        HOLD_B,
        STROBE_FIRST,
        STROBE_SECOND,
        FINISHED
    } state_t;

    logic       clock_gated;

    state_t     state;
    logic [3:0] count;
    logic [3:0] lo;
    logic [3:0] hi;
    logic [3:0] middle;
    logic       first_decide;

    // Decision of one step
    logic       b_lower;
    logic       a_lower;
    logic [3:0] lo_next;
    logic [3:0] hi_next;
    logic [3:0] middle_next;

    // Clock gate from the kit, so that synthesis keeps a glitch-free latch
    sg13g2_lgcp_1 clock_gate (
        .GCLK (clock_gated),
        .CLK  (clk),
        .GATE (!done)
    );

    assign middle = 4'((5'(lo) + 5'(hi)) >> 1);

    // With swap low, hold A is on the positive input, so decide = 1 means B is
    // lower. With swap high the order is reversed.
    // decide is sampled without a synchroniser. It comes from the comparator's
    // SR latch, which resolves while strobe is high and holds while strobe is
    // low, so it is stable for a whole cycle before the sampling edge.
    always_comb begin
        b_lower     = first_decide && !decide;
        a_lower     = !first_decide && decide;
        lo_next     = b_lower ? middle + 4'd1 : lo;
        hi_next     = a_lower ? middle : hi;
        middle_next = 4'((5'(lo_next) + 5'(hi_next)) >> 1);
    end

    // Sequence
    always_ff @(posedge clock_gated or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            lo           <= 4'd0;
            hi           <= 4'd15;
            first_decide <= 1'b0;
            code         <= 4'd0;
            track_a      <= 1'b0;
            track_b      <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                // The first code goes out at enable and both holds track it
                // through the wait, so the first pair starts from a settled
                // level instead of from empty holds.
                IDLE: begin
                    if (enable) begin
                        state   <= SETTLE;
                        count   <= '0;
                        code    <= middle;
                        track_a <= 1'b1;
                        track_b <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == SETTLE_CYCLES - 4'd1) begin
                        state   <= HOLD_A;
                        count   <= '0;
                        track_b <= 1'b0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                HOLD_A: begin
                    if (count == TRACK_CYCLES - 4'd1) begin
                        state   <= HOLD_B;
                        count   <= '0;
                        code    <= middle + 4'd1;
                        track_a <= 1'b0;
                        track_b <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                HOLD_B: begin
                    if (count == TRACK_CYCLES - 4'd1) begin
                        state   <= STROBE_FIRST;
                        count   <= '0;
                        track_b <= 1'b0;
                        strobe  <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                STROBE_FIRST: begin
                    if (count == 0) begin
                        count  <= 4'd1;
                        strobe <= 1'b0;
                    end else begin
                        state        <= STROBE_SECOND;
                        count        <= '0;
                        first_decide <= decide;
                        strobe       <= 1'b1;
                    end
                end

                STROBE_SECOND: begin
                    if (count == 0) begin
                        count  <= 4'd1;
                        strobe <= 1'b0;
                    end else if (!a_lower && !b_lower) begin
                        // tie: the difference is inside the offset
                        state <= FINISHED;
                        code  <= middle;
                        done  <= 1'b1;
                    end else if (lo_next == hi_next) begin
                        state <= FINISHED;
                        code  <= lo_next;
                        done  <= 1'b1;
                    end else begin
                        state   <= HOLD_A;
                        count   <= '0;
                        lo      <= lo_next;
                        hi      <= hi_next;
                        code    <= middle_next;
                        track_a <= 1'b1;
                    end
                end

                // code and done hold until the next reset
                FINISHED: begin
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // The swap network moves on the falling clock edge inside each strobe-low
    // cycle. It never shares an edge with strobe, and the hold capacitors get
    // half a cycle to share charge before the second evaluation.
    always_ff @(negedge clock_gated or negedge rst_n) begin
        if (!rst_n) begin
            swap <= 1'b0;
        end else if (state == STROBE_FIRST && count == 1) begin
            swap <= 1'b1;
        end else if (state == STROBE_SECOND && count == 1) begin
            swap <= 1'b0;
        end
    end

endmodule
