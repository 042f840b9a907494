// Behavioural trim DAC, buffer offset and clocked comparator around the SAR.
`timescale 1ns / 1ps

module sar_front_model (
    input  logic [5:0] trim,
    input  logic       cmp_clk,
    input  logic       pd,
    output logic       cmp
);

    real offset_mv = 0.0;   // rfout - rep at code 100000
    real step_mv = 2.0;     // fall of rfout per code step
    real resolve_ns = 20.0;
    real hold_ns = 5.0;
    real wake_ns = 1000.0;  // pd falling to a settled output
    logic stuck = 1'b1;     // answer of every strobe while powered down or settling

    real rfout_mv;
    logic decision;
    realtime settled_at = 0;

    function automatic real output_mv(input logic [5:0] code);
        return offset_mv - step_mv * ($itor(code) - 32.0);
    endfunction

    // POWER-DOWN
    // The comparator's pair is off and rfout and rep decay while pd is high, so each strobe gives
    // the latch's own answer until the front has settled again.
    always @(negedge pd) settled_at = $realtime + wake_ns;

    // DECISION
    // q is known only from resolution until shortly after the strobe ends, so a
    // read of cmp at any other edge puts X into the code.
    always @(posedge cmp_clk) begin
        rfout_mv = output_mv(trim);
        if (pd !== 1'b0 || $realtime < settled_at) decision = stuck;
        else decision = (rfout_mv > 0.0);
        cmp = 1'bx;
        #(resolve_ns) cmp = decision;
    end

    always @(negedge cmp_clk) begin
        #(hold_ns) cmp = 1'bx;
    end

endmodule
