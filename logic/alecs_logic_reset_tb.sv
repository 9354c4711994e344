// =============================================================================
// alecs_logic_reset_tb.sv  reset and power-down of the logic against clk
// =============================================================================
`timescale 1ns / 1ps

module alecs_logic_reset_tb;

    localparam int LATENCY    = 5;
    localparam int MISS_LINES = 20;
    localparam int SETTLED    = 3;
    localparam int SEED       = 20260;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       reset = 1'b0;
    logic [1:0] stage1, stage2, stage3, stage4, stage5, stage6;
    logic [2:0] flash;
    logic [7:0] code;
    logic       valid;

    alecs_logic dut (
        .clk   (clk),
        .pd    (pd),
        .reset (reset),
        .stage1(stage1),
        .stage2(stage2),
        .stage3(stage3),
        .stage4(stage4),
        .stage5(stage5),
        .stage6(stage6),
        .flash (flash),
        .code  (code),
        .valid (valid)
    );

    int unknowns = 0;
    int failures = 0;
    int misses_printed = 0;
    int cases = 0;
    int checks = 0;
    int seed = SEED;
    bit clock_run = 1'b1;
    bit data_blocked = 1'b1;

    // -------------------------------------------------------------------------
    // Clock and decisions
    // -------------------------------------------------------------------------
    // clk rises on every multiple of 100 ns while it runs and holds its level
    // while stopped
    always begin
        #50;
        if (clock_run)
            clk = ($time % 100) == 0;
    end

    // Decisions change at the p1 and p2 latch times. They are unknown while
    // reset or pd is asserted, so that no output can lean on them.
    initial forever begin
        #4;
        if (pd || reset || data_blocked) begin
            stage1 = 'x; stage2 = 'x; stage4 = 'x; stage6 = 'x;
        end else begin
            stage1 = $random(seed); stage2 = $random(seed);
            stage4 = $random(seed); stage6 = $random(seed);
        end
        #50;
        if (pd || reset || data_blocked) begin
            stage3 = 'x; stage5 = 'x; flash = 'x;
        end else begin
            stage3 = $random(seed); stage5 = $random(seed); flash = $random(seed);
        end
        #46;
    end

    // -------------------------------------------------------------------------
    // Unknown start
    // -------------------------------------------------------------------------
    // Every register of the logic is forced unknown and let go before each
    // case, so that every case starts as from power-up. A register renamed or
    // added in the logic must be listed here too.
    task automatic scramble();
        force dut.hold_sync = 'x;
        force dut.early1 = 'x;
        force dut.early2 = 'x;
        force dut.early4 = 'x;
        force dut.early6 = 'x;
        force dut.late3 = 'x;
        force dut.late5 = 'x;
        force dut.late_flash = 'x;
        force dut.delay1 = 'x;
        force dut.delay2 = 'x;
        force dut.delay3 = 'x;
        force dut.delay4 = 'x;
        force dut.delay5 = 'x;
        force dut.delay6 = 'x;
        force dut.flush = 'x;
        force dut.code = 'x;
        force dut.valid = 'x;
        #1;
        release dut.hold_sync;
        release dut.early1;
        release dut.early2;
        release dut.early4;
        release dut.early6;
        release dut.late3;
        release dut.late5;
        release dut.late_flash;
        release dut.delay1;
        release dut.delay2;
        release dut.delay3;
        release dut.delay4;
        release dut.delay5;
        release dut.delay6;
        release dut.flush;
        release dut.code;
        release dut.valid;
    endtask

    // -------------------------------------------------------------------------
    // Expected outputs
    // -------------------------------------------------------------------------
    // Pulses are [on, off) in ns from the first rising edge of the case, index
    // 0 for reset and 1 for pd; on < 0 leaves a signal low.
    int pulse_on [2];
    int pulse_off [2];

    function automatic bit requested(input int t);
        for (int k = 0; k < 2; k++)
            if (pulse_on[k] >= 0 && t >= pulse_on[k] && t < pulse_off[k])
                return 1'b1;
        return 1'b0;
    endfunction

    // last release of the request before t, or -1
    function automatic int last_release(input int t);
        int latest;
        latest = -1;
        for (int k = 0; k < 2; k++)
            if (pulse_on[k] >= 0 && pulse_off[k] < t && !requested(pulse_off[k]) && pulse_off[k] > latest)
                latest = pulse_off[k];
        return latest;
    endfunction

    function automatic int first_request();
        int first;
        first = -1;
        for (int k = 0; k < 2; k++)
            if (pulse_on[k] >= 0 && (first < 0 || pulse_on[k] < first))
                first = pulse_on[k];
        return first;
    endfunction

    task automatic note(input string text);
        if (misses_printed < MISS_LINES)
            $display("miss: %s", text);
        else if (misses_printed == MISS_LINES)
            $display("miss: further misses are counted but not listed");
        misses_printed++;
    endtask

    task automatic miss(input string text);
        failures++;
        note(text);
    endtask

    // The synchroniser lets go on the second rising edge after a release. A
    // release that falls on an edge may count that edge as the first, so the
    // earliest and the latest releasing edge are both allowed there.
    task automatic check_at(input string name, input int t);
        int     release_time, early, late, bad;
        logic   [8:0] outputs;
        bit     held;
        string  where;

        if (first_request() < 0 || t <= first_request())
            return;
        checks++;
        where = $sformatf("case %0d (%s) at %0d ns", cases, name, t);
        outputs = {code, valid};
        bad = 0;
        for (int k = 0; k < 9; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                bad++;
        if (bad > 0) begin
            unknowns += bad;
            note($sformatf("%s: %0d output bits unknown (code %b valid %b)", where, bad, code, valid));
            return;
        end

        release_time = last_release(t);
        held = requested(t) || release_time < 0;
        if (!held) begin
            early = release_time / 100 + (release_time % 100 == 0 ? 1 : 2);
            late  = release_time / 100 + 2;
            held  = t < 100 * early;
        end
        if (held) begin
            if (code !== 8'd0 || valid !== 1'b0)
                miss($sformatf("%s held: code %h valid %b, 00 and 0 expected", where, code, valid));
        end else if (t < 100 * (early + LATENCY)) begin
            if (valid !== 1'b0)
                miss($sformatf("%s in the flush: valid 1, 0 expected", where));
        end else if (t > 100 * (late + LATENCY)) begin
            if (valid !== 1'b1)
                miss($sformatf("%s after the flush: valid 0, 1 expected", where));
        end
    endtask

    // -------------------------------------------------------------------------
    // One case
    // -------------------------------------------------------------------------
    // Times are ns from the first rising edge of the case. The clock is
    // stopped from stop_from to stop_to where stop_from >= 0.
    task automatic run_case(input string name, input int reset_on, input int reset_off,
                            input int pd_on, input int pd_off,
                            input int stop_from = -1, input int stop_to = -1);
        int last_period;

        pulse_on[0]  = reset_on;
        pulse_off[0] = reset_off;
        pulse_on[1]  = pd_on;
        pulse_off[1] = pd_off;
        last_period  = (reset_off > pd_off ? reset_off : pd_off) / 100 + 2 + LATENCY + SETTLED;
        cases++;

        // from a read instant to the rising edge that starts the case
        data_blocked = 1'b1;
        scramble();
        #39;

        fork
            if (reset_on >= 0) begin
                #(reset_on) reset = 1'b1;
                #1 check_at({name, ", reset asserted"}, reset_on + 1);
                #(reset_off - reset_on - 1) reset = 1'b0;
                #1 check_at({name, ", reset released"}, reset_off + 1);
            end
            if (pd_on >= 0) begin
                #(pd_on) pd = 1'b1;
                #1 check_at({name, ", pd asserted"}, pd_on + 1);
                #(pd_off - pd_on - 1) pd = 1'b0;
                #1 check_at({name, ", pd released"}, pd_off + 1);
            end
            if (stop_from >= 0) begin
                #(stop_from) clock_run = 1'b0;
                #(stop_to - stop_from) clock_run = 1'b1;
            end
            begin
                #(first_request()) data_blocked = 1'b0;
            end
            for (int period = 0; period <= last_period; period++) begin
                #(period == 0 ? 60 : 100);
                check_at(name, 100 * period + 60);
            end
        join
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // offsets from a rising edge: before, on and after it and the falling edge
    function automatic int position(input int index);
        case (index)
            0: return -1;
            1: return 0;
            2: return 1;
            3: return 49;
            4: return 50;
            default: return 51;
        endcase
    endfunction

    initial begin
        // registers start at Icarus' unknown, with clk running and neither
        // reset nor pd asserted for two periods
        #260;

        // each alone, and both on one pulse
        for (int a = 0; a < 6; a++)
            for (int b = 0; b < 6; b++) begin
                run_case("reset alone", 100 + position(a), 300 + position(b), -1, -1);
                run_case("pd alone", -1, -1, 100 + position(a), 300 + position(b));
                run_case("reset and pd together", 100 + position(a), 300 + position(b),
                         100 + position(a), 300 + position(b));
            end

        // pd with the clock stopped low and stopped high
        for (int b = 0; b < 6; b++) begin
            run_case("pd, clock stopped low", -1, -1, 100, 500 + position(b), 160, 420);
            run_case("pd, clock stopped high", -1, -1, 100, 500 + position(b), 110, 440);
        end

        // overlapping, in every order of assertion and release
        for (int order = 0; order < 9; order++)
            for (int a1 = 0; a1 < 6; a1++)
                for (int a2 = 0; a2 < 6; a2++)
                    for (int b1 = 0; b1 < 6; b1++)
                        for (int b2 = 0; b2 < 6; b2++) begin
                            int reset_period, pd_period, reset_end, pd_end;
                            reset_period = order % 3 == 2 ? 2 : 1;
                            pd_period    = order % 3 == 1 ? 2 : 1;
                            reset_end    = order / 3 == 2 ? 4 : 3;
                            pd_end       = order / 3 == 1 ? 4 : 3;
                            run_case("reset and pd overlapping",
                                     100 * reset_period + position(a1), 100 * reset_end + position(b1),
                                     100 * pd_period + position(a2), 100 * pd_end + position(b2));
                        end

        // pd asserted again while the pipeline flushes after reset
        for (int b = 0; b < 6; b++)
            for (int c = 0; c < 6; c++)
                for (int d = 0; d < 6; d++)
                    run_case("pd in the flush after reset", 100, 300 + position(b),
                             600 + position(c), 800 + position(d));

        $display("ran %0d cases, %0d checks", cases, checks);
        $display("reset_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
