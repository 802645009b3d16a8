// One calibration of the model by peak_search, from reset, with the bench's
// sequence of the whole circuit: reset released at 100 ns, tone from 250 ns
// until done, enable at 400 ns, clock at 50 MHz. It prints the chosen code,
// the time from enable to done, the loss against the best code at 2.44 GHz and
// the gain peak of the chosen code, and whether any code could put that peak
// in the band, with the run's scales against the corner's passives and against
// nominal. +peak_code=X first sets the inductance so
// that the tank resonates at the tone at code X, and +table prints the gain of
// every code at 2.44 GHz instead.

`timescale 1ns / 1ps

module naptune_calibration;

    localparam real PERIOD_NS = 20.0;
    localparam int  CYCLE_LIMIT = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       tone_on = 1'b0;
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

    naptune_model model (
        .code    (code),
        .tone_on (tone_on),
        .track_a (track_a),
        .track_b (track_b),
        .swap    (swap),
        .strobe  (strobe),
        .decide  (decide)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    real peak_code;
    string placed;
    real enable_time;
    real best_gain;
    real chosen_gain;
    real done_time;
    real peak;
    int  reachable;
    int  best_code;
    int  cycles;

    always @(posedge done) done_time = $realtime;

    initial begin
        // parameters are read at time zero
        #0.1;

        if ($test$plusargs("table")) begin
            for (int setting = 0; setting < 16; setting++)
                $display("model_gain %0d %.4f", setting, model.gain_db(real'(setting), 2.44e9));
            $display("noise_figure_db %.4f", model.noise_figure_db);
            $display("ripple_ab_mv %.4f", model.ripple_ab * 1.0e3);
            $finish(0);
        end

        placed = "";
        if ($value$plusargs("peak_code=%f", peak_code)) begin
            model.inductance_scale = model.inductance_scale_for(peak_code);
            placed = $sformatf(" peak_code %.2f", peak_code);
        end

        #(100.0 - 0.1);
        rst_n = 1'b1;
        #150.0;
        tone_on = 1'b1;
        #150.0;
        enable = 1'b1;
        enable_time = $realtime;

        cycles = 0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1.0;
        if (!done)
            $fatal(1, "naptune_calibration: done did not rise within %0d cycles", CYCLE_LIMIT);
        tone_on = 1'b0;

        best_code = 0;
        best_gain = model.gain_db(0.0, 2.44e9);
        for (int setting = 1; setting < 16; setting++)
            if (model.gain_db(real'(setting), 2.44e9) > best_gain) begin
                best_gain = model.gain_db(real'(setting), 2.44e9);
                best_code = setting;
            end
        chosen_gain = model.gain_db(real'(code), 2.44e9);

        // whether any code could put the gain peak in the band
        reachable = 0;
        for (int setting = 0; setting < 16 && reachable == 0; setting++) begin
            peak = model.peak_frequency(real'(setting));
            if (peak >= 2.40e9 && peak <= 2.48e9)
                reachable = 1;
        end

        $write("calibration inductance_scale %.4f cmim_scale %.4f inductance_nominal %.4f cmim_nominal %.4f",
            model.inductance_scale, model.cmim_scale, model.inductance_scale * model.lspread,
            model.cmim_scale * model.cmim_corner);
        $display(" offset_mv %.3f hold_error_mv %.3f code %0d best %0d cal_us %.4f loss_db %.4f peak_ghz %.4f reachable %0d%s",
            model.comparator_offset * 1.0e3, model.hold_error * 1.0e3, code, best_code,
            (done_time - enable_time) / 1000.0, best_gain - chosen_gain,
            model.peak_frequency(real'(code)) / 1.0e9, reachable, placed);
        $finish(0);
    end

endmodule
