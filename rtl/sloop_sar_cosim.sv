// SAR with its pins gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module sloop_sar_cosim (
    input  logic [4:0] pins_in,   // clk rst_n en pd cmp
    output logic [7:0] pins_out   // trim[5:0] cmp_clk done
);

    sloop_sar core (
        .clk    (pins_in[4]),
        .rst_n  (pins_in[3]),
        .en     (pins_in[2]),
        .pd     (pins_in[1]),
        .cmp    (pins_in[0]),
        .trim   (pins_out[7:2]),
        .cmp_clk(pins_out[1]),
        .done   (pins_out[0])
    );

endmodule
