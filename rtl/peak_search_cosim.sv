// d_cosim wrapper of peak_search with one input and one output vector.
// The vectors are MSB first, which is the order of the d_cosim port lists:
// inputs = {clk, rst_n, enable, decide}
// outputs = {clock_gated, code[3:0], track_a, track_b, swap, strobe, done}
// clock_gated is the machine's own clock after its gate, brought out so that
// the bench can count its edges.

`timescale 1ps / 1ps

module peak_search_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    peak_search search (
        .clk     (inputs[3]),
        .rst_n   (inputs[2]),
        .enable  (inputs[1]),
        .decide  (inputs[0]),
        .code    (outputs[8:5]),
        .track_a (outputs[4]),
        .track_b (outputs[3]),
        .swap    (outputs[2]),
        .strobe  (outputs[1]),
        .done    (outputs[0])
    );

    assign outputs[9] = search.clock_gated;

endmodule
