`timescale 1ns/1ps

// Self-checking testbench of the self-trim controller around a phase model of the filter.
module selftrim_tb;

`include "selftrim_targets.svh"

    localparam real HALF_PERIOD = 12.5;       // 40 MHz cal_clk
    localparam real PI          = 3.141592653589793;
    localparam real BUDGET      = 0.041;      // outward move of the end thresholds
    // continuous codes where the part's cutoff at code 0 or 15 is the budget away from the target
    localparam real LIMIT_LOW   = (0.75 * (1.0 - BUDGET) - 0.75) / 0.03;
    localparam real LIMIT_HIGH  = (1.2 * (1.0 + BUDGET) - 0.75) / 0.03;
    localparam int  SEARCH_CLOCKS = 20000;    // a search takes under 1200 tone periods

    // DUT
    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       cal_en = 1'b0;
    logic [4:0] ch = 5'b11111;
    logic       cmp = 1'b0;
    logic       trim_src = 1'b1;
    logic [3:0] pins = 4'd0;
    wire        busy, tone, lo, int_rst, cmp_clk, done, err;
    wire  [3:0] trial, code;

    selftrim dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .ch(ch), .cmp(cmp),
        .busy(busy), .tone(tone), .lo(lo), .int_rst(int_rst), .cmp_clk(cmp_clk),
        .trial(trial), .code(code), .done(done), .err(err)
    );

    always #(HALF_PERIOD) if (clock_running) clk = !clk;

    wire [14:0] outputs = {busy, tone, lo, int_rst, cmp_clk, trial, code, done, err};

    int failures = 0;
    int unknowns = 0;

    // $isunknown of a concatenation misreads in this Icarus, so the reduction is used
    function automatic bit unknown(input logic [14:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $time, message);
    endtask

    // FILTER MODEL
    // The part's cutoff at trial code k sits (k - position) codes from the
    // centred target. Its phase at the tone is linear in the position and
    // crosses the table's decision phase where the search must turn: at
    // k - 0.5 for the normal entries and at the budget limits for the end ones.
    real position = 0.0;

    // row is the table's channel index, pins high (code - 5)
    function automatic real decision_phase(input int row, input int entry);
        logic [12:0] pair;
        real m, n;
        pair = target(row[2:0], entry[4:0]);
        m = pair[11:6];
        n = pair[5:0];
        return pair[12] ? -1.5 * PI + $atan(m / (n - m)) : -1.5 * PI - $atan(m / (n - m));
    endfunction

    function automatic real slope(input int k);
        return 3.6 * 100.0 * 0.03 / (0.75 + 0.03 * k) * PI / 180.0;   // 3.6 deg per % of cutoff
    endfunction

    function automatic real filter_phase(input int row, input int k, input real x);
        real turn;
        turn = decision_phase(row, k);
        if (k == 15 && x > 14.5)
            return turn + (decision_phase(row, 17) - turn) * (x - 14.5) / (LIMIT_HIGH - 14.5);
        if (k == 0 && x < -0.5)
            return turn + (decision_phase(row, 16) - turn) * (x + 0.5) / (LIMIT_LOW + 0.5);
        return turn + slope(k) * (x - (k - 0.5));
    endfunction

    // quarter q of a tone period of B sin(wt + phi), tone rising at wt = 0
    function automatic real quarter_area(input int q, input real phi);
        return $cos(q * PI / 2.0 + phi) - $cos((q + 1) * PI / 2.0 + phi);
    endfunction

    // LO of one tone period from its four quarters, bit q for quarter q
    localparam int IN_PHASE = 0, QUADRATURE = 1, INVERTED = 2, NEITHER = 3;

    function automatic int lo_kind(input logic [3:0] pattern);
        case (pattern)
            4'b0011: return IN_PHASE;
            4'b0110: return QUADRATURE;
            4'b1001: return INVERTED;
            default: return NEITHER;
        endcase
    endfunction

    // the tree's code through the cal_interface selection
    wire [3:0] trim_eff = busy ? trial : (trim_src ? code : pins);

    // EXPECTED SEARCH
    int channel = 5;
    int expected_trial [0:4];
    int expected_decisions;
    int expected_code;
    bit expected_err;

    task automatic plan_search(input real x);
        int trial_code;
        trial_code = 8;
        for (int b = 3; b >= 0; b--) begin
            trial_code = trial_code | (1 << b);
            expected_trial[3 - b] = trial_code;
            if (x < trial_code - 0.5)
                trial_code = trial_code & ~(1 << b);
        end
        expected_code = trial_code;
        expected_decisions = 4;
        expected_err = 1'b0;
        if (trial_code == 0 || trial_code == 15) begin
            expected_trial[4] = trial_code;
            expected_decisions = 5;
            expected_err = trial_code == 15 ? x > LIMIT_HIGH : x < LIMIT_LOW;
        end
    endtask

    // MONITOR
    // Sampled at the middle of every cal_clk period.
    int  quarter = -1;
    logic [3:0] lo_pattern;
    int  kind;
    bit  quadrature_due;
    bit  tone_last, int_rst_last, busy_last;
    int  decision = 0;
    int  period = -1;
    int  quad_periods;
    logic [12:0] entry;
    int  entry_m, entry_n;
    bit  entry_inverted;
    real integral = 0.0;

    always @(negedge clk) begin
        if (rst_n) begin
            if (unknown(outputs)) begin
                unknowns++;
                $display("UNKNOWN at %t: outputs %b", $time, outputs);
            end

            if (busy && !busy_last)
                decision = 0;

            if (!busy) begin
                if (tone || lo || int_rst || cmp_clk || trial != 0)
                    fail("tone, lo, int_rst, cmp_clk or trial not low while idle");
                quarter = -1;
                period = -1;
            end else begin
                quarter = (tone && !tone_last) ? 0 : quarter + 1;
                if (quarter < 0 || quarter > 3 || tone != (quarter < 2))
                    fail($sformatf("tone is not cal_clk / 4 (quarter %0d)", quarter));
                if (quarter == 0)
                    lo_pattern = 4'b0;
                if (quarter >= 0 && quarter <= 3)
                    lo_pattern[quarter] = lo;
                if (quarter == 3) begin
                    kind = lo_kind(lo_pattern);
                    if (kind == NEITHER)
                        fail($sformatf("lo %b is not the tone one or three cal_clk periods later, nor the tone", lo_pattern));
                end

                if (int_rst_last && !int_rst) begin
                    if (quarter != 0)
                        fail("int_rst fell off a tone rising edge");
                    if (decision >= expected_decisions)
                        fail($sformatf("decision %0d beyond the expected %0d", decision + 1, expected_decisions));
                    else if (trial != expected_trial[decision])
                        fail($sformatf("decision %0d on trial %0d, expected %0d", decision, trial, expected_trial[decision]));
                    entry = target(3'(channel - 5), decision == 4 ? (trial == 15 ? 5'd17 : 5'd16) : 5'(trial));
                    entry_inverted = entry[12];
                    entry_m = entry[11:6];
                    entry_n = entry[5:0];
                    period = -1;
                    quad_periods = 0;
                    integral = 0.0;
                    decision++;
                end

                if (int_rst) begin
                    integral = 0.0;
                end else begin
                    if (quarter == 0)
                        period++;
                    integral += (lo ? 1.0 : -1.0) * quarter_area(quarter, filter_phase(channel - 5, trim_eff, position));
                    if (quarter == 3 && period >= 0 && period < entry_n) begin
                        quadrature_due = (period + 1) * entry_m / entry_n > period * entry_m / entry_n;
                        if (kind != (!quadrature_due ? IN_PHASE : entry_inverted ? INVERTED : QUADRATURE))
                            fail($sformatf("period %0d of %0d on the wrong LO %b (m = %0d, inverted %0d)",
                                           period, entry_n, lo_pattern, entry_m, entry_inverted));
                        quad_periods += kind != IN_PHASE;
                    end
                end
            end
            tone_last = tone;
            int_rst_last = int_rst;
            busy_last = busy;
        end
    end

    // COMPARATOR
    always @(posedge cmp_clk) begin
        if (int_rst_last)
            fail("cmp_clk rose while the integrators were held reset");
        if (period != entry_n - 1 || quad_periods != entry_m)
            fail($sformatf("comparator clocked after %0d periods with %0d on Q, expected %0d and %0d",
                           period + 1, quad_periods, entry_n, entry_m));
        cmp <= #2 integral > 0.0;
    end

    // RESET CHECK
    task automatic check_reset_outputs(input string when);
        if (unknown(outputs)) begin
            unknowns++;
            $display("UNKNOWN at %t after %s: outputs %b", $time, when, outputs);
        end else if (outputs != 0) begin
            fail($sformatf("outputs not cleared after %s", when));
        end
    endtask

    // STIMULUS
    function automatic logic [4:0] thermometer(input int channel_code);
        return 5'((1 << (channel_code - 5)) - 1);
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_done(output bit finished);
        int count;
        count = 0;
        while (!done && count < SEARCH_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        finished = done;
    endtask

    task automatic search(input real x, input int channel_code, input string name);
        bit finished;
        position = x;
        channel = channel_code;
        ch = thermometer(channel_code);
        plan_search(x);
        cal_en = 1'b1;
        clocks(4);
        if (!busy)
            fail($sformatf("%s: busy not high after cal_en rose", name));
        wait_done(finished);
        if (!finished)
            fail($sformatf("%s: no done within %0d clocks", name, SEARCH_CLOCKS));
        else begin
            clocks(2);
            if (busy || tone || lo)
                fail($sformatf("%s: busy, tone or lo still high after done", name));
            if (code != expected_code || err != expected_err)
                fail($sformatf("%s at position %.4f, channel %0d: code %0d err %0d, expected %0d err %0d",
                               name, x, channel_code, code, err, expected_code, expected_err));
            if (decision != expected_decisions)
                fail($sformatf("%s at position %.4f: %0d decisions, expected %0d", name, x, decision, expected_decisions));
        end
        cal_en = 1'b0;
        clocks(6);
        if (!done || err != expected_err)
            fail($sformatf("%s: done or err dropped with cal_en", name));
    endtask

    initial begin
        bit finished;
        int saved;

        $timeformat(-9, 1, " ns", 12);

        // reset from power-up
        #2 rst_n = 1'b0;
        #1 check_reset_outputs("power-up reset");
        cal_en = 1'b1;
        clocks(8);
        check_reset_outputs("reset held with cal_en high");
        cal_en = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        clocks(4);

        // every crossing position at code 10
        for (int step = 0; step < 288; step++)
            search(-1.49 + step / 16.0, 10, "crossing");

        // other channel codes, coarser
        for (int channel_code = 5; channel_code <= 9; channel_code++)
            for (int step = 0; step < 36; step++)
                search(-1.37 + step / 2.0, channel_code, "channel");

        // ends saturated and nearly saturated
        search(-4.0, 10, "low end saturated");
        search(LIMIT_LOW - 0.01, 10, "low end just beyond");
        search(LIMIT_LOW + 0.01, 10, "low end just within");
        search(-0.49, 10, "low end nearly");
        search(14.51, 10, "high end nearly");
        search(LIMIT_HIGH - 0.01, 10, "high end just within");
        search(LIMIT_HIGH + 0.01, 10, "high end just beyond");
        search(20.0, 10, "high end saturated");
        for (int channel_code = 5; channel_code <= 9; channel_code++) begin
            search(LIMIT_HIGH - 0.01, channel_code, "high end just within");
            search(LIMIT_HIGH + 0.01, channel_code, "high end just beyond");
            search(LIMIT_LOW + 0.01, channel_code, "low end just within");
            search(LIMIT_LOW - 0.01, channel_code, "low end just beyond");
        end

        // non-thermometer channel code
        search(6.2, 10, "before non-thermometer");
        saved = code;
        for (int pattern = 0; pattern < 32; pattern++) begin
            if ((pattern & (pattern + 1)) == 0)
                continue;
            ch = 5'(pattern);
            cal_en = 1'b1;
            clocks(4);
            if (!err || busy || done || code != saved)
                fail($sformatf("non-thermometer %b: err %0d busy %0d done %0d code %0d", ch, err, busy, done, code));
            clocks(40);
            if (busy || tone || done)
                fail($sformatf("non-thermometer %b started a search", ch));
            cal_en = 1'b0;
            clocks(4);
        end

        // cal_en falling mid-search
        // The last stop falls in the fifth decision.
        for (int stop = 30; stop < 1000; stop += 97) begin
            search(3.3, 10, "before abort");
            saved = code;
            position = 15.3;
            plan_search(15.3);
            cal_en = 1'b1;
            if (stop > 900)
                wait (decision == 5);
            clocks(stop > 900 ? 20 : stop);
            cal_en = 1'b0;
            clocks(3);
            if (busy || tone || lo || int_rst || cmp_clk)
                fail($sformatf("abort after %0d clocks: still busy", stop));
            clocks(2);
            if (code != saved || done || err)
                fail($sformatf("abort after %0d clocks: code %0d, expected %0d, done %0d err %0d", stop, code, saved, done, err));
            clocks(3000);
            if (done || busy)
                fail("abort: the search went on");
        end

        // trim_src low and the pins elsewhere during a search
        trim_src = 1'b0;
        pins = 4'd2;
        search(11.3, 10, "trim_src low");
        pins = 4'd13;
        search(2.8, 10, "trim_src low");
        trim_src = 1'b1;

        // cal_clk stopped and restarted
        position = 9.7;
        channel = 10;
        ch = thermometer(10);
        plan_search(9.7);
        cal_en = 1'b1;
        for (int stall = 0; stall < 4; stall++) begin
            clocks(100 + 23 * stall);
            clock_running = 1'b0;
            #(3000.0);
            if (!busy)
                fail("busy dropped while cal_clk stopped");
            clock_running = 1'b1;
        end
        wait_done(finished);
        if (!finished || code != 10 || err)
            fail($sformatf("after cal_clk stops: code %0d err %0d done %0d", code, err, finished));
        cal_en = 1'b0;
        clocks(6);

        // reset mid-search
        position = 4.4;
        plan_search(4.4);
        cal_en = 1'b1;
        clocks(500);
        #3 rst_n = 1'b0;
        #1 check_reset_outputs("reset mid-search");
        clocks(5);
        check_reset_outputs("reset held mid-search");
        cal_en = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        clocks(4);
        check_reset_outputs("reset released");
        search(4.4, 10, "after reset");

        $display("logic_failures = %0d", failures);
        $display("logic_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
