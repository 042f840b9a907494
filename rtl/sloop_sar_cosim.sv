// SAR with its pins gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module sloop_sar_cosim (
    input  logic [3:0] pins_in,   // clk rst_n en cmp
    output logic [7:0] pins_out   // trim[5:0] cmp_clk done
);

    sloop_sar core (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .en     (pins_in[1]),
        .cmp    (pins_in[0]),
        .trim   (pins_out[7:2]),
        .cmp_clk(pins_out[1]),
        .done   (pins_out[0])
    );

endmodule
