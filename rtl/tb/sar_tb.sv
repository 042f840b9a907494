// Self-checking testbench of the SAR against the behavioural front end.
`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int DONE_EDGE = 39;
    localparam int DONE_LIMIT = 64;
    localparam int DROP_EDGE = 3;       // done falls on the third edge after en falls
    localparam int FIRST_STROBE = 17;
    localparam int BIT_CYCLES = 4;
    localparam int PARK_EDGE = 1;       // cmp_clk is low from the first edge after pd rises
    localparam int PD_CYCLES = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       cmp_clk;
    logic       done;

    sloop_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .cmp(cmp),
        .trim(trim), .cmp_clk(cmp_clk), .done(done)
    );

    sar_front_model front (.trim(trim), .cmp_clk(cmp_clk), .pd(pd), .cmp(cmp));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL t=%0t %s", $time, what);
        end
    endtask

    // EDGE AND STROBE MONITORS
    int         edges = 0;          // clk rising edges since the last mark
    int         done_edge = -1;
    int         strobes = 0;
    int         strobe_edge = 0;
    int         width_errors = 0;
    int         position_errors = 0;
    int         settle_errors = 0;
    int         trial_errors = 0;
    logic [5:0] expected_code = 6'b0;
    logic       checking_trials = 1'b0;
    realtime    trim_changed = 0;

    always @(posedge clk) edges = edges + 1;

    always @(trim) trim_changed = $realtime;

    always @(posedge done) done_edge = edges;

    always @(posedge cmp_clk) begin
        int         bit_now;
        logic [5:0] trial;
        strobes = strobes + 1;
        strobe_edge = edges;
        if (checking_trials) begin
            bit_now = 6 - strobes;
            if (edges != FIRST_STROBE + BIT_CYCLES * (strobes - 1)) position_errors++;
            if ($realtime - trim_changed < 3.0 * PERIOD_NS - 1.0) settle_errors++;
            if (bit_now >= 0) begin
                trial = (expected_code & (6'b111111 << (bit_now + 1))) | (6'b1 << bit_now);
                if (trim !== trial) trial_errors++;
            end
        end
    end

    always @(negedge cmp_clk) begin
        if (strobes > 0 && edges - strobe_edge != 1) width_errors++;
    end

    // POWER-DOWN MONITORS
    int pd_edges = 0;               // clk rising edges since pd rose
    int parked_errors = 0;
    int done_falls = 0;

    // Sampled 5 ns after the edge, clear of the bench's own steps at 1 ns.
    always @(posedge clk) begin
        #5;
        if (pd === 1'b1) begin
            pd_edges = pd_edges + 1;
            if (pd_edges >= PARK_EDGE && cmp_clk !== 1'b0) parked_errors++;
        end else begin
            pd_edges = 0;
        end
    end

    always @(posedge cmp_clk) begin
        if (pd === 1'b1 && pd_edges >= PARK_EDGE) parked_errors++;
    end

    always @(negedge done) done_falls = done_falls + 1;

    task automatic mark();
        edges = 0;
        done_edge = -1;
        strobes = 0;
        width_errors = 0;
        position_errors = 0;
        settle_errors = 0;
        trial_errors = 0;
    endtask

    // STIMULUS HELPERS
    function automatic logic [5:0] reference_code(input real offset_mv);
        logic [5:0] code;
        code = 6'd0;
        for (int c = 0; c < 64; c++) begin
            if (offset_mv - front.step_mv * (c - 32) > 0.0) code = c[5:0];
        end
        return code;
    endfunction

    task automatic wait_phase(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic check_search(input real offset_mv, input string label);
        logic [5:0] code;
        int         limit;
        code = reference_code(offset_mv);
        expected_code = code;
        limit = 0;
        while (done !== 1'b1 && limit < DONE_LIMIT + 8) begin
            @(posedge clk);
            #1;
            limit++;
        end
        check(done === 1'b1, $sformatf("%s done never rose", label));
        check(done_edge == DONE_EDGE,
              $sformatf("%s done at edge %0d, expected %0d", label, done_edge, DONE_EDGE));
        check(done_edge <= DONE_LIMIT, $sformatf("%s calibration over %0d cycles", label, DONE_LIMIT));
        check(trim === code,
              $sformatf("%s offset %0.2f mV code %b, expected %b", label, offset_mv, trim, code));
        check(strobes == 6, $sformatf("%s %0d strobes, expected 6", label, strobes));
        check(width_errors == 0, $sformatf("%s strobe longer or shorter than one cycle", label));
        check(position_errors == 0, $sformatf("%s strobe at the wrong edge", label));
        check(settle_errors == 0, $sformatf("%s trial code settled under 3 cycles", label));
        check(trial_errors == 0, $sformatf("%s %0d wrong trial codes", label, trial_errors));
    endtask

    task automatic check_parked(input string label);
        check(parked_errors == 0,
              $sformatf("%s cmp_clk high %0d times with pd high", label, parked_errors));
        parked_errors = 0;
    endtask

    task automatic hold_and_release(input real offset_mv, input real phase_ns, input string label);
        logic [5:0] code;
        int         drop;
        code = trim;

        // held with en high
        strobes = 0;
        done_falls = 0;
        front.offset_mv = -offset_mv;
        wait_edges(12);
        check(done === 1'b1 && trim === code && strobes == 0,
              $sformatf("%s code or done moved after the search", label));

        // pd after done
        wait_phase(phase_ns);
        pd = 1'b1;
        wait_edges(PD_CYCLES);
        check(done === 1'b1 && trim === code && cmp_clk === 1'b0 && strobes == 0,
              $sformatf("%s code or done moved with pd high", label));
        wait_phase(phase_ns);
        pd = 1'b0;
        wait_edges(20);
        check(done === 1'b1 && done_falls == 0 && trim === code && strobes == 0,
              $sformatf("%s code or done moved after pd fell", label));
        check_parked(label);

        // en low
        wait_phase(phase_ns);
        en = 1'b0;
        mark();
        drop = 0;
        while (done === 1'b1 && drop < 8) begin
            @(posedge clk);
            #1;
            drop++;
        end
        check(done === 1'b0 && edges == DROP_EDGE,
              $sformatf("%s done fell after %0d edges, expected %0d", label, edges, DROP_EDGE));
        wait_edges(20);
        check(trim === code && done === 1'b0 && cmp_clk === 1'b0 && strobes == 0,
              $sformatf("%s code not held with en low", label));
    endtask

    task automatic run_search(input real offset_mv, input real phase_ns, input string label);
        front.offset_mv = offset_mv;
        wait_phase(phase_ns);
        en = 1'b1;
        mark();
        checking_trials = 1'b1;
        check_search(offset_mv, label);
        checking_trials = 1'b0;
        hold_and_release(offset_mv, phase_ns, label);
    endtask

    // pd rises in the given cycle of a search, counted from en (0 is with en), and stays high
    // for PD_CYCLES cycles, or for pulse_ns when that is given. A search whose done rose before pd
    // is kept, and any other restarts when pd falls, with the timing and code of an undisturbed
    // search.
    task automatic run_interrupted(input int cycle, input real offset_mv, input logic stuck,
                                   input real phase_ns, input string label,
                                   input real pulse_ns = 0.0);
        logic [5:0] code;
        bit         kept;
        int         strobes_before;
        code = reference_code(offset_mv);
        expected_code = code;
        front.offset_mv = offset_mv;
        front.stuck = stuck;
        parked_errors = 0;
        done_falls = 0;

        wait_phase(50.0);
        en = 1'b1;
        mark();
        checking_trials = 1'b1;
        if (cycle > 0) begin
            repeat (cycle) @(posedge clk);
            #(phase_ns);
        end
        pd = 1'b1;
        kept = (cycle >= DONE_EDGE);
        strobes_before = strobes;
        check(width_errors == 0 && position_errors == 0 && settle_errors == 0 && trial_errors == 0,
              $sformatf("%s search went wrong before pd", label));

        if (pulse_ns > 0.0) begin
            #(pulse_ns);
        end else begin
            wait_edges(PARK_EDGE);
            check(cmp_clk === 1'b0, $sformatf("%s cmp_clk not low on the first edge of pd", label));
            wait_edges(PD_CYCLES - PARK_EDGE);
            #(phase_ns);
        end
        if (!kept) begin
            check(done === 1'b0, $sformatf("%s done rose on an interrupted search", label));
            check(strobes - strobes_before <= 1,
                  $sformatf("%s %0d strobes after pd rose", label, strobes - strobes_before));
        end
        pd = 1'b0;

        if (kept) begin
            strobes = 0;
            wait_edges(20);
            check(done === 1'b1 && done_edge == DONE_EDGE && done_falls == 0 && strobes == 0,
                  $sformatf("%s done not kept through pd", label));
            check(trim === code,
                  $sformatf("%s code %b not kept through pd, expected %b", label, trim, code));
        end else begin
            mark();
            check_search(offset_mv, $sformatf("%s restart", label));
        end
        checking_trials = 1'b0;
        check_parked(label);
        hold_and_release(offset_mv, phase_ns, label);
    endtask

    // CASES
    real offsets[$];
    real phases[4] = '{1.0, 30.0, 50.0, 99.0};
    int short_cycles[8] = '{1, 10, 17, 18, 36, 37, 38, 39};

    initial begin
        logic [5:0] code;
        int         count;

        $timeformat(-9, 0, " ns", 0);

        // reset and idle
        #1 rst_n = 1'b0;
        #(0.3 * PERIOD_NS);
        check(trim === 6'b100000 && done === 1'b0 && cmp_clk === 1'b0, "reset values");
        wait_edges(5);
        check(trim === 6'b100000 && done === 1'b0 && cmp_clk === 1'b0 && strobes == 0,
              "reset holds while the clock runs");
        #(0.4 * PERIOD_NS);
        rst_n = 1'b1;
        wait_edges(20);
        check(trim === 6'b100000 && done === 1'b0 && strobes == 0, "idle without en");

        // every code, both ends, beyond the range, exact boundaries
        for (int target = 0; target < 64; target++)
            offsets.push_back((target + 0.5 - 32.0) * front.step_mv);
        offsets.push_back(200.0);
        offsets.push_back(-200.0);
        offsets.push_back(0.0);
        offsets.push_back(front.step_mv);
        offsets.push_back(-front.step_mv);
        offsets.push_back(63.0 * front.step_mv / 2.0);

        count = 0;
        foreach (offsets[i]) begin
            run_search(offsets[i], phases[count % 4], $sformatf("case %0d", i));
            count++;
        end

        // pd in each cycle of a search
        for (int cycle = 0; cycle <= DONE_EDGE + 2; cycle++) begin
            run_interrupted(cycle, ((cycle * 23) % 64 + 0.5 - 32.0) * front.step_mv, cycle % 2,
                            phases[cycle % 4], $sformatf("pd in cycle %0d", cycle));
        end

        // pd pulses shorter than a cycle, between two edges
        foreach (short_cycles[i]) begin
            run_interrupted(short_cycles[i], ((short_cycles[i] * 29) % 64 + 0.5 - 32.0) * front.step_mv,
                            i % 2, 60.0, $sformatf("20 ns pd in cycle %0d", short_cycles[i]), 20.0);
        end

        // pd before en, through power-up
        front.offset_mv = -29.0;
        front.stuck = 1'b0;
        wait_phase(30.0);
        pd = 1'b1;
        wait_edges(6);
        wait_phase(50.0);
        en = 1'b1;
        strobes = 0;
        wait_edges(30);
        check(done === 1'b0 && cmp_clk === 1'b0 && strobes == 0,
              "search ran with pd high from before en");
        wait_phase(70.0);
        pd = 1'b0;
        mark();
        checking_trials = 1'b1;
        check_search(-29.0, "search after pd from before en");
        checking_trials = 1'b0;
        check_parked("pd from before en");
        hold_and_release(-29.0, 70.0, "pd from before en");

        // pd of one cycle, twice in one search
        front.offset_mv = 17.0;
        front.stuck = 1'b1;
        wait_phase(50.0);
        en = 1'b1;
        mark();
        wait_edges(9);
        #(30.0) pd = 1'b1;
        #(PERIOD_NS) pd = 1'b0;
        wait_edges(25);
        #(30.0) pd = 1'b1;
        #(PERIOD_NS) pd = 1'b0;
        mark();
        checking_trials = 1'b1;
        check_search(17.0, "search after two short pd pulses");
        checking_trials = 1'b0;
        hold_and_release(17.0, 30.0, "two short pd pulses");

        // en falls with pd high, then a search without pd
        front.offset_mv = 9.0;
        wait_phase(50.0);
        en = 1'b1;
        wait_edges(20);
        #(40.0) pd = 1'b1;
        wait_edges(PD_CYCLES);
        #(40.0) en = 1'b0;
        wait_edges(DROP_EDGE + 2);
        #(40.0) pd = 1'b0;
        strobes = 0;
        wait_edges(30);
        check(done === 1'b0 && cmp_clk === 1'b0 && strobes == 0,
              "search ran after en fell with pd high");
        check_parked("en low with pd high");
        run_search(-13.0, 50.0, "search after en fell with pd high");

        // en falls with pd high after done
        front.offset_mv = -7.0;
        wait_phase(50.0);
        en = 1'b1;
        mark();
        checking_trials = 1'b1;
        check_search(-7.0, "search before pd and en low");
        checking_trials = 1'b0;
        code = trim;
        wait_phase(20.0);
        pd = 1'b1;
        wait_edges(PD_CYCLES);
        #(40.0) en = 1'b0;
        strobes = 0;
        wait_edges(DROP_EDGE - 1);
        check(done === 1'b1, "done fell early after en with pd high");
        wait_edges(1);
        check(done === 1'b0 && trim === code, "en low with pd high did not clear done");
        #(40.0) pd = 1'b0;
        wait_edges(20);
        check(done === 1'b0 && cmp_clk === 1'b0 && strobes == 0 && trim === code,
              "code or done moved after en and pd fell");
        check_parked("en low after done with pd high");

        // en falls during the search
        for (int stop = 5; stop < 40; stop += 7) begin
            front.offset_mv = 11.0;
            wait_phase(50.0);
            en = 1'b1;
            mark();
            wait_edges(stop);
            #(40.0);
            en = 1'b0;
            wait_edges(DROP_EDGE);
            code = trim;
            strobes = 0;
            wait_edges(15);
            check(done === 1'b0 && cmp_clk === 1'b0 && strobes == 0 && trim === code,
                  $sformatf("abort after %0d edges: search went on", stop));
            run_search(-23.0, 50.0, $sformatf("rerun after abort at %0d", stop));
        end

        // reset during the search
        front.offset_mv = 37.0;
        wait_phase(50.0);
        en = 1'b1;
        mark();
        wait_edges(24);
        #(20.0);
        rst_n = 1'b0;
        #1;
        check(trim === 6'b100000 && done === 1'b0 && cmp_clk === 1'b0, "reset is not asynchronous");
        strobes = 0;
        wait_edges(6);
        check(trim === 6'b100000 && done === 1'b0 && cmp_clk === 1'b0 && strobes == 0,
              "search ran during reset");

        // en already high when reset ends
        front.offset_mv = -41.0;
        wait_phase(50.0);
        rst_n = 1'b1;
        mark();
        checking_trials = 1'b1;
        check_search(-41.0, "search after reset");
        checking_trials = 1'b0;

        // reset after done
        #(30.0);
        rst_n = 1'b0;
        #1;
        check(trim === 6'b100000 && done === 1'b0 && cmp_clk === 1'b0, "reset after done");
        en = 1'b0;
        wait_edges(4);
        wait_phase(50.0);
        rst_n = 1'b1;
        run_search(5.0, 50.0, "search after the last reset");

        $display("SUMMARY checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (40000) @(posedge clk);
        $display("FAIL watchdog: the bench did not finish in 40000 cycles");
        $display("SUMMARY checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end

endmodule
