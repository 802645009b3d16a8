// Self-checking testbench of peak_search against an ideal comparator

`timescale 1ns / 1ps

module peak_search_tb;

    localparam real PERIOD     = 20.0;
    localparam int  MAX_CYCLES = 49;
    localparam real OFFSET     = 6.5e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       decide = 1'b0;
    logic [3:0] code;
    logic       track_a;
    logic       track_b;
    logic       swap;
    logic       strobe;
    logic       done;
    logic [8:0] outputs;

    peak_search dut (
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

    // Icarus 13 misreads $isunknown on a concatenation, so check a named vector.
    assign outputs = {code, track_a, track_b, swap, strobe, done};

    always #(PERIOD / 2) clk = ~clk;

    // Bench stand-in for detector, sampler and comparator
    real levels[16];
    real offset;
    real hold_a;
    real hold_b;
    int  code_a;
    int  code_b;

    always @(posedge clk) begin
        if (track_a) begin
            hold_a <= levels[code];
            code_a <= code;
        end
        if (track_b) begin
            hold_b <= levels[code];
            code_b <= code;
        end
    end

    // The SR latch settles a little after strobe rises and holds while it is low.
    always @(posedge strobe) begin
        #2;
        if (!swap)
            decide = (hold_a - hold_b + offset) > 0.0;
        else
            decide = (hold_b - hold_a + offset) > 0.0;
    end

    always @(negedge rst_n) decide = 1'b0;

    // Protocol monitors
    int  errors;
    int  reset_unknowns;
    int  track_a_run;
    int  track_b_run;
    int  strobe_run;
    bit  a_from_wait;
    bit  b_from_wait;
    logic [3:0] code_last;
    real offset_choice[3] = '{0.0, OFFSET, -OFFSET};

    always @(swap) begin
        if (rst_n && strobe) begin
            errors++;
            $display("  swap changed while strobe was high at %0t", $time);
        end
    end

    always @(posedge clk) begin
        if (rst_n) begin
            if ($isunknown(outputs)) begin
                errors++;
                $display("  output unknown at %0t", $time);
            end
            // both holds follow the first code together through the settling wait
            if ((track_a + track_b + strobe) > 1 && !(track_a && track_b && !strobe)) begin
                errors++;
                $display("  track_a, track_b and strobe overlap at %0t", $time);
            end
            if (((track_a && track_a_run > 0) || (track_b && track_b_run > 0))
                    && code != code_last) begin
                errors++;
                $display("  code moved while tracking at %0t", $time);
            end
            if (strobe && code_b != code_a + 1) begin
                errors++;
                $display("  held codes %0d and %0d are not adjacent", code_a, code_b);
            end

            if (track_a && track_a_run == 0)
                a_from_wait = track_b;
            if (track_b && track_b_run == 0)
                b_from_wait = track_a;
            track_a_run = track_a ? track_a_run + 1 : 0;
            track_b_run = track_b ? track_b_run + 1 : 0;
            strobe_run  = strobe ? strobe_run + 1 : 0;
            if (track_a_run > (a_from_wait ? 11 : 3) || track_b_run > (b_from_wait ? 8 : 3)
                    || strobe_run > 1) begin
                errors++;
                $display("  pulse too long at %0t", $time);
            end
            code_last = code;
        end
    end

    // Level curves
    // The detector falls as the RF level rises, so the peak is the lowest level.
    // A width of 4 codes keeps every adjacent difference above 11 mV, well clear
    // of a 6.5 mV offset.
    task automatic set_curve(input real peak);
        for (int index = 0; index < 16; index++)
            levels[index] = 0.9 - 0.25 / (1.0 + ((index - peak) / 4.0) ** 2);
    endtask

    // One calibration
    int passed;
    int failed;

    task automatic run_case(input string name, input int expected_code,
                            input int expected_cycles);
        int cycles;
        int case_errors;

        errors = 0;
        code_last = 4'd0;
        track_a_run = 0;
        track_b_run = 0;
        strobe_run = 0;
        code_a = 0;
        code_b = 0;

        rst_n = 1'b0;
        enable = 1'b0;
        #(PERIOD * 2.25);
        if ($isunknown(outputs)) begin
            reset_unknowns++;
            errors++;
            $display("  output unknown in reset");
        end else if (outputs != '0) begin
            errors++;
            $display("  output not low in reset");
        end

        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (outputs != '0) begin
            errors++;
            $display("  output moved before enable");
        end
        enable = 1'b1;

        cycles = 0;
        while (!done && cycles < 3 * MAX_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        if (!done) begin
            errors++;
            $display("  done never rose");
        end else begin
            if (cycles > MAX_CYCLES) begin
                errors++;
                $display("  done after %0d cycles", cycles);
            end
            if (expected_cycles > 0 && cycles != expected_cycles) begin
                errors++;
                $display("  done after %0d cycles, expected %0d", cycles, expected_cycles);
            end
            if (code != expected_code) begin
                errors++;
                $display("  code %0d, expected %0d", code, expected_code);
            end
        end

        // done stays up, and nothing else moves, until the next reset
        repeat (20) @(posedge clk);
        #1;
        if (code != expected_code || {track_a, track_b, swap, strobe} != '0 || !done) begin
            errors++;
            $display("  outputs moved after done");
        end

        case_errors = errors;
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Reset in the middle of a search must clear the outputs without a clock edge.
    task automatic run_reset_case();
        errors = 0;
        set_curve(5.0);
        offset = 0.0;
        rst_n = 1'b0;
        #(PERIOD * 2.25);
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        enable = 1'b1;
        repeat (16) @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        if ($isunknown(outputs)) begin
            reset_unknowns++;
            errors++;
        end else if (outputs != '0) begin
            errors++;
        end
        enable = 1'b0;
        if (errors == 0) begin
            passed++;
            $display("PASS reset during search");
        end else begin
            failed++;
            $display("FAIL reset during search");
        end
    endtask

    initial begin
        string name;

        passed = 0;
        failed = 0;
        reset_unknowns = 0;
        offset = 0.0;

        // Reset must arrive as an edge, as it does on the chip
        #(PERIOD / 4);

        // Peak at every code, ideal comparator and +-3 sigma offset
        for (int peak = 0; peak < 16; peak++) begin
            foreach (offset_choice[choice]) begin
                offset = offset_choice[choice];
                set_curve(peak);
                name = $sformatf("peak %0d offset %0.1f mV", peak, offset * 1e3);
                run_case(name, peak, MAX_CYCLES);
            end
        end

        // Ties stop at the lower code of the pair: 7/8 in step one, 3/4 in
        // step two, and 10/11 with a 0.3 mV difference in step four
        offset = 5e-3;
        set_curve(7.5);
        run_case("tie 7/8 offset +5 mV", 7, 19);
        offset = -5e-3;
        run_case("tie 7/8 offset -5 mV", 7, 19);
        set_curve(3.5);
        run_case("tie 3/4 offset -5 mV", 3, 29);
        set_curve(10.49);
        offset = 5e-3;
        run_case("tie 10/11 offset +5 mV", 10, 49);

        run_reset_case();

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
