// Behavioural trim DAC, buffer offset and clocked comparator around the SAR.
`timescale 1ns / 1ps

module sar_front_model (
    input  logic [5:0] trim,
    input  logic       cmp_clk,
    output logic       cmp
);

    real offset_mv = 0.0;   // rfout - rep at code 100000
    real step_mv = 2.0;     // fall of rfout per code step
    real resolve_ns = 20.0;
    real hold_ns = 5.0;

    real rfout_mv;
    logic decision;

    function automatic real output_mv(input logic [5:0] code);
        return offset_mv - step_mv * ($itor(code) - 32.0);
    endfunction

    // DECISION
    // q is known only from resolution until shortly after the strobe ends, so a
    // read of cmp at any other edge puts X into the code.
    always @(posedge cmp_clk) begin
        rfout_mv = output_mv(trim);
        decision = (rfout_mv > 0.0);
        cmp = 1'bx;
        #(resolve_ns) cmp = decision;
    end

    always @(negedge cmp_clk) begin
        #(hold_ns) cmp = 1'bx;
    end

endmodule
