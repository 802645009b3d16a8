// peak_search on the analog model, one suite of cases per run (+suite=NAME)

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real TONE_HZ = 2.44e9;
    localparam real LOSS_LIMIT_DB = 0.5;
    localparam real DONE_LIMIT_NS = 1200.0;
    localparam int  DONE_CYCLES = 100;
    localparam int  HOLD_CYCLES = 10;
    localparam int  IDLE_CYCLES = 200;
    localparam int  RUN_CYCLES = 20000;
    localparam int  SHOWN_ERRORS = 3;

    // moments for a reset in the middle of a search
    localparam int  AT_TRACK_A = 0;
    localparam int  AT_TRACK_B = 1;
    localparam int  AT_STROBE = 2;
    localparam int  AT_SWAP = 3;
    localparam int  AT_DONE = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable = 1'b0;
    logic       tone_on = 1'b0;
    logic       decide;
    logic [3:0] code;
    logic       track_a;
    logic       track_b;
    logic       swap;
    logic       strobe;
    logic       done;
    logic [8:0] outputs;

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

    naptune_model model (
        .code    (code),
        .tone_on (tone_on),
        .track_a (track_a),
        .track_b (track_b),
        .swap    (swap),
        .strobe  (strobe),
        .decide  (decide)
    );

    // Icarus 13 misreads $isunknown on a concatenation, so check a named vector
    assign outputs = {code, track_a, track_b, swap, strobe, done};

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Tone off at done
    always @(posedge done) tone_on = 1'b0;

    // Time and edge counts
    real enable_time;
    real done_time;
    int  clock_edges = 0;
    int  clock_rises = 0;
    int  gated_rises = 0;

    always @(clk) clock_edges++;
    always @(posedge search.clock_gated) gated_rises++;
    always @(posedge done) done_time = $realtime;

    always @(posedge clk) begin
        clock_rises++;
        if (clock_rises > RUN_CYCLES) begin
            $display("FAIL watchdog (the run passed %0d cycles)", RUN_CYCLES);
            $finish(0);
        end
    end

    // The gated clock still finishes the high phase in which done was set, so
    // its first fall after done is expected. Any other edge is counted.
    int   edges_after_done = 0;
    logic final_fall = 1'b0;

    always @(posedge done) begin
        final_fall = 1'b0;
        edges_after_done = 0;
    end

    always @(search.clock_gated) begin
        if (rst_n === 1'b1 && done === 1'b1) begin
            if (search.clock_gated === 1'b0 && !final_fall)
                final_fall = 1'b1;
            else
                edges_after_done++;
        end
    end

    // Case results
    int passed = 0;
    int failed = 0;
    int problems = 0;
    int protocol_errors = 0;

    task automatic problem(input string message);
        problems++;
        $display("  %s", message);
    endtask

    task automatic protocol(input string message);
        protocol_errors++;
        if (protocol_errors <= SHOWN_ERRORS)
            $display("  protocol: %s at %.1f ns", message, $realtime);
    endtask

    task automatic report(input string name, input string detail);
        if (protocol_errors > 0)
            $display("  %0d protocol errors", protocol_errors);
        if (problems == 0 && protocol_errors == 0) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
        problems = 0;
        protocol_errors = 0;
    endtask

    // Protocol, sampled 1 ns after every clock edge
    logic [8:0] last_outputs = '0;
    int         held_a = -1;
    int         held_b = -1;
    int         strobes = 0;

    always @(clk) begin
        #1.0;
        if (rst_n !== 1'b1) begin
            last_outputs = '0;
            held_a = -1;
            held_b = -1;
            strobes = 0;
        end else begin
            if ($isunknown(outputs))
                protocol($sformatf("unknown output %b", outputs));
            // both holds follow the first code together through the settling wait
            if (int'(track_a) + int'(track_b) + int'(strobe) > 1
                    && !(track_a && track_b && !strobe && strobes == 0
                         && (!last_outputs[4] || code == held_a)
                         && (!last_outputs[3] || code == held_b)))
                protocol("track_a, track_b and strobe overlap");
            if (((track_a && last_outputs[4]) || (track_b && last_outputs[3]))
                    && code != last_outputs[8:5])
                protocol($sformatf("code moved from %0d to %0d while a hold tracked",
                    last_outputs[8:5], code));

            // each step holds code m on A and m + 1 on B, then strobes with swap low and high
            if (((track_a && !last_outputs[4]) || (done && !last_outputs[0]))
                    && held_a >= 0 && strobes != 2)
                protocol($sformatf("a step with %0d strobes", strobes));
            if (track_a && !last_outputs[4]) begin
                held_a = code;
                held_b = -1;
                strobes = 0;
            end
            if (track_b && !last_outputs[3])
                held_b = code;
            if (strobe && !last_outputs[1]) begin
                strobes++;
                if (held_a < 0 || held_a > 14 || held_b != held_a + 1)
                    protocol($sformatf("strobe after holds of codes %0d and %0d", held_a, held_b));
                if (strobes > 2)
                    protocol("a third strobe in one step");
                else if (swap != (strobes == 2))
                    protocol($sformatf("strobe %0d of a step with swap %b", strobes, swap));
            end

            if (last_outputs[0] && outputs != last_outputs)
                protocol($sformatf("outputs moved after done, %b to %b", last_outputs, outputs));
            last_outputs = outputs;
        end
    end

    always @(swap)
        if (rst_n === 1'b1 && strobe)
            protocol("swap moved while strobe was high");

    // Gain at the tone
    function automatic int best_code();
        int best;

        best = 0;
        for (int setting = 1; setting < 16; setting++)
            if (model.gain_db(real'(setting), TONE_HZ) > model.gain_db(real'(best), TONE_HZ))
                best = setting;
        return best;
    endfunction

    function automatic real loss_db(input int setting);
        return model.gain_db(real'(best_code()), TONE_HZ) - model.gain_db(real'(setting), TONE_HZ);
    endfunction

    // Reset, tone and enable
    task automatic assert_reset();
        @(clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        enable = 1'b0;
        tone_on = 1'b0;
    endtask

    task automatic release_reset(input real peak_code);
        model.inductance_scale = model.inductance_scale_for(peak_code);
        tone_on = 1'b0;
        enable = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        tone_on = 1'b1;
        repeat (8) @(negedge clk);
    endtask

    task automatic raise_enable();
        enable = 1'b1;
        enable_time = $realtime;
    endtask

    task automatic finish_calibration(input string name);
        int  waited;
        int  chosen;
        real elapsed;

        waited = 0;
        while (done !== 1'b1 && waited < DONE_CYCLES) begin
            @(posedge clk);
            #1.0;
            waited++;
        end

        if (done !== 1'b1 || done_time < enable_time) begin
            problem($sformatf("done did not rise within %0d cycles of enable", DONE_CYCLES));
            report(name, $sformatf("code %b", code));
        end else if ($isunknown(code)) begin
            problem("code unknown at done");
            report(name, $sformatf("code %b", code));
        end else begin
            elapsed = done_time - enable_time;
            chosen = code;
            repeat (HOLD_CYCLES) @(posedge clk);
            #1.0;

            if (elapsed > DONE_LIMIT_NS)
                problem($sformatf("done %.3f us after enable", elapsed / 1000.0));
            if (loss_db(chosen) > LOSS_LIMIT_DB)
                problem($sformatf("code %0d loses %.3f dB against code %0d", chosen,
                    loss_db(chosen), best_code()));
            if (code !== 4'(chosen) || done !== 1'b1)
                problem("code or done moved after done");
            if (edges_after_done != 0)
                problem($sformatf("%0d gated clock edges after done", edges_after_done));

            report(name, $sformatf("code %0d, best %0d, loss %.3f dB, done after %.3f us",
                chosen, best_code(), loss_db(chosen), elapsed / 1000.0));
        end
    endtask

    task automatic calibrate(input string name, input real peak_code);
        assert_reset();
        release_reset(peak_code);
        raise_enable();
        finish_calibration(name);
    endtask

    // Reset in the middle of a search
    function automatic bit at_moment(input int moment);
        case (moment)
            AT_TRACK_A: return track_a === 1'b1 && track_b === 1'b0 && code != 0;
            AT_TRACK_B: return track_b === 1'b1 && track_a === 1'b0 && code != 0;
            AT_STROBE:  return strobe === 1'b1 && code != 0;
            AT_SWAP:    return swap === 1'b1 && code != 0;
            default:    return done === 1'b1 && code != 0;
        endcase
    endfunction

    // Reset is asserted a quarter period after a clock edge and checked 1 ns
    // later, so no clock edge can do its work.
    task automatic reset_during(input string name, input int moment, input real peak_code);
        int         waited;
        int         edges;
        logic [8:0] previous;

        assert_reset();
        release_reset(peak_code);
        raise_enable();

        waited = 0;
        while (!at_moment(moment) && waited < 2 * DONE_CYCLES) begin
            @(clk);
            #1.0;
            waited++;
        end

        if (!at_moment(moment)) begin
            problem("the search never reached the moment");
            report(name, $sformatf("outputs %b", outputs));
            assert_reset();
        end else begin
            #(PERIOD_NS / 4.0 - 1.0);
            previous = outputs;
            edges = clock_edges;
            rst_n = 1'b0;
            #1.0;
            if (clock_edges != edges)
                problem("a clock edge came before the check");
            if (outputs !== 9'b0)
                problem("outputs not at their reset values");
            enable = 1'b0;
            tone_on = 1'b0;
            report(name, $sformatf("outputs %b before reset, %b 1 ns after", previous, outputs));
        end
    endtask

    // Suites
    task automatic sweep_suite();
        for (int peak = 0; peak < 16; peak++)
            calibrate($sformatf("peak at code %0d, offset %.2f mV", peak,
                model.comparator_offset * 1.0e3), real'(peak));
    endtask

    task automatic ends_suite();
        real peaks[4];

        peaks = '{-0.5, 0.0, 15.0, 15.5};
        foreach (peaks[index])
            calibrate($sformatf("peak at code %.1f, offset %.2f mV", peaks[index],
                model.comparator_offset * 1.0e3), peaks[index]);
    endtask

    // Peaks between two codes, where the offset can make a step a tie
    task automatic ties_suite();
        real peaks[4];

        peaks = '{7.5, 3.5, 11.5, 13.5};
        foreach (peaks[index])
            calibrate($sformatf("peak at code %.1f, offset %.2f mV", peaks[index],
                model.comparator_offset * 1.0e3), peaks[index]);
    endtask

    task automatic sequence_suite();
        int         rises;
        int         gated;
        logic [3:0] held_code;

        // reset at moments of a search, then a search from that reset
        reset_during("reset while track_a is high", AT_TRACK_A, 5.0);
        reset_during("reset while track_b is high", AT_TRACK_B, 5.0);
        reset_during("reset while strobe is high", AT_STROBE, 5.0);
        reset_during("reset while swap is high", AT_SWAP, 5.0);
        release_reset(12.0);
        raise_enable();
        finish_calibration("calibration after a reset in a search");
        reset_during("reset after done", AT_DONE, 5.0);

        // enable held low
        assert_reset();
        release_reset(2.0);
        for (int half = 0; half < 2 * IDLE_CYCLES && problems == 0; half++) begin
            @(clk);
            #1.0;
            if (outputs !== 9'b0)
                problem($sformatf("outputs %b with enable low", outputs));
        end
        report($sformatf("enable low for %0d cycles", IDLE_CYCLES), $sformatf("outputs %b", outputs));
        @(negedge clk);
        raise_enable();
        finish_calibration("calibration after the idle");

        // second enable pulse after done
        if (done !== 1'b1) begin
            problem("done was not high before the second enable");
        end else begin
            held_code = code;
            @(negedge clk);
            enable = 1'b0;
            repeat (5) @(negedge clk);
            enable = 1'b1;
            repeat (5) @(negedge clk);
            enable = 1'b0;
            repeat (40) @(negedge clk);
            if (code !== held_code || done !== 1'b1)
                problem($sformatf("code %b and done %b, code %0d before", code, done, held_code));
            if (edges_after_done != 0 || search.clock_gated !== 1'b0)
                problem($sformatf("%0d gated clock edges after done, gated clock %b",
                    edges_after_done, search.clock_gated));
        end
        report("second enable after done", $sformatf("code %b, %0d gated clock edges after done",
            code, edges_after_done));

        // gated clock after reset
        assert_reset();
        rises = clock_rises;
        gated = gated_rises;
        release_reset(12.0);
        rises = clock_rises - rises;
        gated = gated_rises - gated;
        if (gated != rises)
            problem($sformatf("%0d gated clock rises for %0d clock rises", gated, rises));
        report("gated clock after reset", $sformatf("%0d of %0d rises", gated, rises));
        raise_enable();
        finish_calibration("calibration after done and reset");
    endtask

    initial begin
        string suite;

        // The flip-flops see reset only on its edge, so it falls after time zero
        #1.0;
        rst_n = 1'b0;

        if (!$value$plusargs("suite=%s", suite)) begin
            $display("FAIL suite (no +suite=NAME)");
            $finish(0);
        end
        if (suite == "sweep")
            sweep_suite();
        else if (suite == "ends")
            ends_suite();
        else if (suite == "ties")
            ties_suite();
        else if (suite == "sequence")
            sequence_suite();
        else begin
            $display("FAIL suite (unknown suite %s)", suite);
            $finish(0);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
