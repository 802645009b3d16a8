// Reset of peak_search from unknown inputs

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  SEARCH_CYCLES = 100;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       decide;
    logic [3:0] code;
    logic       track_a;
    logic       track_b;
    logic       swap;
    logic       strobe;
    logic       done;

    peak_search search (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .decide  (decide),
        .code    (code),
        .track_a (track_a),
        .track_b (track_b),
        .swap    (swap),
        .strobe  (strobe),
        .done    (done)
    );

    int reset_unknowns = 0;

    // Unknown outputs at this instant
    task automatic check(input string moment);
        int unknown;

        unknown = 0;
        if ($isunknown(code))
            unknown++;
        if ($isunknown(track_a))
            unknown++;
        if ($isunknown(track_b))
            unknown++;
        if ($isunknown(swap))
            unknown++;
        if ($isunknown(strobe))
            unknown++;
        if ($isunknown(done))
            unknown++;
        if (unknown > 0)
            $display("  %0d unknown outputs %s at %.1f ns (code %b, track_a %b, track_b %b, swap %b, strobe %b, done %b)",
                unknown, moment, $realtime, code, track_a, track_b, swap, strobe, done);
        reset_unknowns += unknown;
    endtask

    // Half periods of the clock, each checked 1 ns after its edge
    task automatic run_clock(input int count, input string moment);
        repeat (2 * count) begin
            #(PERIOD_NS / 2.0 - 1.0);
            clk = !clk;
            #1.0;
            check(moment);
        end
    endtask

    // Comparator stand-in, with a fixed pattern of decisions
    logic [6:0] pattern = 7'b1011001;

    always @(posedge strobe) begin
        #2.0;
        if (rst_n === 1'b1 && enable === 1'b1) begin
            decide = pattern[0];
            pattern = {pattern[0], pattern[6:1]};
        end
    end

    initial begin
        int waited;

        // every input unknown, then reset with the others still unknown
        #5.0;
        rst_n = 1'b0;
        #1.0;
        check("in reset with clk, enable and decide unknown");
        #20.0;
        check("in reset with clk, enable and decide unknown");
        clk = 1'b0;
        run_clock(4, "in reset with enable and decide unknown");

        // defined inputs, reset still asserted
        enable = 1'b0;
        decide = 1'b0;
        run_clock(4, "in reset with defined inputs");

        // release, idle, then one search to done
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        #1.0;
        check("at the release of reset");
        run_clock(5, "after reset with enable low");
        enable = 1'b1;
        waited = 0;
        while (done !== 1'b1 && waited < SEARCH_CYCLES) begin
            run_clock(1, "in a search");
            waited++;
        end
        run_clock(10, "after the search");

        // reset again with the inputs back at unknown
        enable = 1'bx;
        decide = 1'bx;
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1.0;
        check("in a second reset with enable and decide unknown");
        run_clock(4, "in a second reset with enable and decide unknown");

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
