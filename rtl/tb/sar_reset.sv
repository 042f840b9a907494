// Reset test of the SAR with unknown and floating inputs.
`timescale 1ns / 1ps

module sar_reset;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       pd;
    logic       cmp;
    logic [5:0] trim;
    logic       cmp_clk;
    logic       done;

    sloop_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .cmp(cmp),
        .trim(trim), .cmp_clk(cmp_clk), .done(done)
    );

    int samples = 0;

    task automatic sample(input string name);
        samples++;
        $display("SAMPLE %s %b %b %b", name, trim, cmp_clk, done);
    endtask

    task automatic toggle(input int count, input logic other);
        repeat (count) begin
            #50 clk = 1'b1;
            en = other;
            pd = other;
            cmp = other;
            #50 clk = 1'b0;
        end
    endtask

    task automatic toggle_clock(input int count);
        repeat (count) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
    endtask

    initial begin
        // every input unknown, then reset
        clk = 1'bx;
        en = 1'bx;
        pd = 1'bx;
        cmp = 1'bx;
        rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #10 sample("unknown_inputs");

        // clock runs with unknown inputs during reset
        clk = 1'b0;
        toggle(8, 1'bx);
        sample("unknown_clocked");

        // floating inputs during reset
        toggle(4, 1'bz);
        clk = 1'bz;
        #100 sample("floating_inputs");

        // released with unknown inputs, then reset with the clock unknown
        clk = 1'b0;
        #20 rst_n = 1'b1;
        toggle(30, 1'bx);
        clk = 1'bx;
        #20 rst_n = 1'b0;
        #1 sample("unknown_state_async");

        // en, pd and cmp high through reset
        clk = 1'b0;
        toggle(8, 1'b1);
        sample("inputs_high");

        // reset in the middle of a search
        rst_n = 1'b1;
        en = 1'b0;
        pd = 1'b0;
        cmp = 1'b0;
        repeat (4) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
        en = 1'b1;
        repeat (25) begin
            #50 clk = 1'b1;
            cmp = ~cmp;
            #50 clk = 1'b0;
        end
        #10 rst_n = 1'b0;
        en = 1'bx;
        pd = 1'bx;
        cmp = 1'bx;
        #1 sample("during_search");
        toggle(5, 1'bx);
        sample("during_search_clocked");

        // released with pd high, then pd low, en rising in each
        for (int level = 1; level >= 0; level--) begin
            en = 1'b0;
            pd = level[0];
            cmp = 1'b0;
            #10 rst_n = 1'b0;
            toggle_clock(3);
            #20 rst_n = 1'b1;
            sample(level ? "released_pd_high" : "released_pd_low");
            toggle_clock(4);
            en = 1'b1;
            repeat (8) begin
                toggle_clock(5);
                cmp = ~cmp;
                sample(level ? "pd_high_en_high" : "pd_low_en_high");
            end
        end

        $display("END samples=%0d", samples);
        $finish;
    end

endmodule
