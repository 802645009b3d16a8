// The model's detector and holds through the steps of the chain deck
// (benches/chain.sp): tone levels +amp0= to +amp8= at the detector input and
// the deck's track timing from +start_ns=. Each hold is printed half a carrier
// period before its track ends, where the bench reads the deck's average.

`timescale 1ns / 1ps

module naptune_chain;

    localparam real CYCLE_NS = 20.0;
    localparam real PERIOD_NS = 1.0 / 2.44;
    // mid-point of the deck's 1 ns envelope ramp, and its switches' edges
    localparam real RING_NS = 0.5;
    localparam real SWITCH_NS = 0.1;

    logic track_a = 1'b0;
    logic track_b = 1'b0;
    logic decide;

    naptune_model model (
        .code    (4'd0),
        .tone_on (1'b0),
        .track_a (track_a),
        .track_b (track_b),
        .swap    (1'b0),
        .strobe  (1'b0),
        .decide  (decide)
    );

    real start;
    real amplitude[9];
    bit  ready = 0;

    task automatic wait_until(input real cycle, input real delay);
        real moment;

        moment = start + cycle * CYCLE_NS + delay;
        if (moment < $realtime)
            $fatal(1, "naptune_chain: %.3f ns is already past", moment);
        #(moment - $realtime);
    endtask

    initial begin
        string text;
        real   value;

        #0.1;
        if (!$value$plusargs("start_ns=%f", start))
            $fatal(1, "naptune_chain: no +start_ns=");
        for (int index = 0; index < 9; index++) begin
            text = $sformatf("amp%0d=%%f", index);
            if (!$value$plusargs(text, value))
                $fatal(1, "naptune_chain: no +amp%0d=", index);
            amplitude[index] = value;
        end
        model.forced_amplitude = amplitude[0];
        ready = 1;
    end

    // Icarus has no unpacked array parameters, so the steps are spelled out
    task automatic level(input int index, input real cycle);
        wait_until(cycle, RING_NS);
        model.forced_amplitude = amplitude[index];
    endtask

    task automatic track_hold_a(input real on, input real off);
        wait_until(on, SWITCH_NS);
        track_a = 1'b1;
        wait_until(off, -PERIOD_NS / 2.0);
        $display("held A %0d %.6f", int'(off), model.hold_a);
        wait_until(off, SWITCH_NS);
        track_a = 1'b0;
    endtask

    task automatic track_hold_b(input real on, input real off);
        wait_until(on, SWITCH_NS);
        track_b = 1'b1;
        wait_until(off, -PERIOD_NS / 2.0);
        $display("held B %0d %.6f", int'(off), model.hold_b);
        wait_until(off, SWITCH_NS);
        track_b = 1'b0;
    endtask

    initial begin
        wait (ready);
        level(1, 2);
        level(2, 13);
        level(3, 20);
        level(4, 23);
        level(5, 30);
        level(6, 33);
        level(7, 40);
        level(8, 43);
    end

    initial begin
        wait (ready);
        track_hold_a(2, 13);
        track_hold_a(20, 23);
        track_hold_a(30, 33);
        track_hold_a(40, 43);
    end

    initial begin
        wait (ready);
        track_hold_b(2, 10);
        track_hold_b(13, 16);
        track_hold_b(23, 26);
        track_hold_b(33, 36);
        track_hold_b(43, 46);
        #(CYCLE_NS);
        $finish(0);
    end

endmodule
