// -----------------------------------------------------------------------------
// gw_seq_cosim.v    sequencer wrapper for ngspice co-simulation
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The library builder reorders the ports of the top module, so every input
// shares one vector and every output another (most significant bit first on
// the instance line).
module gw_seq_cosim (
    input  wire [4:0] in,
    output wire [2:0] out
);

    gw_seq sequencer (
        .clk   (in[3]),
        .rst_n (in[4]),
        .ready (in[2]),
        .det   (in[1]),
        .range (in[0]),
        .pwr   (out[2]),
        .arm   (out[1]),
        .wake  (out[0])
    );

endmodule
