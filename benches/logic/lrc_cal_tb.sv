// ----------------------------------------------------------------------------
// lrc_cal_tb.sv : self-checking testbench of lrc_cal
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lrc_cal_tb;

    // ------------------------------------------------------------------------
    // Timing and limits
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS     = 50.0;
    localparam real DECIDE_NS     = 5.0;
    localparam real WATCHDOG_NS   = 2.0e6;
    localparam int  SYNC_CYCLES   = 2;
    localparam int  HOLD_CYCLES   = 32;
    localparam int  SETTLE_CYCLES = 8;
    localparam int  TRIALS        = 4;
    localparam int  COLD_LIMIT    = 64;
    localparam int  WARM_LIMIT    = 26;
    localparam int  IDLE_LIMIT    = 3;
    localparam int  WAIT_LIMIT    = 200;
    localparam int  QUIET_CYCLES  = 80;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       en       = 1'b0;
    logic       cal_en   = 1'b0;
    logic       code_ovr = 1'b0;
    logic [3:0] code_in  = 4'd0;
    logic       cmp      = 1'b0;
    logic [3:0] trial;
    logic       rep_rst;
    logic       strobe;
    logic       vi_en;
    logic [3:0] code;
    logic       cal_done;

    always #(PERIOD_NS / 2) clk = ~clk;

    lrc_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cal_en   (cal_en),
        .code_ovr (code_ovr),
        .code_in  (code_in),
        .cmp      (cmp),
        .trial    (trial),
        .rep_rst  (rep_rst),
        .strobe   (strobe),
        .vi_en    (vi_en),
        .code     (code),
        .cal_done (cal_done)
    );

    // ------------------------------------------------------------------------
    // Failure record
    // ------------------------------------------------------------------------

    int    failures  = 0;
    string case_name = "power-up";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Replica and comparator
    // ------------------------------------------------------------------------

    // target is the unrounded code that matches the replica to the clock.
    real        target       = 0.0;
    realtime    vi_rise      = 0.0;
    realtime    window_start = 0.0;
    logic [3:0] window_trial = 4'd0;

    function automatic real vi_cycles();
        return (vi_en === 1'b1) ? ($realtime - vi_rise) / PERIOD_NS : 0.0;
    endfunction

    function automatic logic [3:0] rounded(input real value);
        real nearest;
        nearest = $floor(value + 0.5);
        if (nearest < 0.0)
            return 4'd0;
        if (nearest > 15.0)
            return 4'd15;
        return 4'($rtoi(nearest));
    endfunction

    always @(posedge vi_en)
        vi_rise = $realtime;

    always @(negedge rep_rst) begin
        window_start = $realtime;
        window_trial = trial;
    end

    // The trial capacitance sits half a unit below its code, so the search
    // rounds. A V/I loop on for fewer than SETTLE_CYCLES gives the wrong
    // charge, and the comparator then answers wrongly.
    always @(posedge strobe) begin : comparator
        logic decision;
        decision = (real'(window_trial) - 0.5 < target);
        if (vi_cycles() < SETTLE_CYCLES)
            decision = !decision;
        cmp <= #(DECIDE_NS) decision;
    end

    always @(negedge strobe)
        cmp <= #1 1'b0;

    // ------------------------------------------------------------------------
    // Search monitor
    // ------------------------------------------------------------------------

    // cold marks a search whose hold starts at en_rise. en passes the
    // synchroniser before the hold count starts.
    logic       searching = 1'b0;
    logic       cold      = 1'b0;
    realtime    en_rise   = 0.0;
    realtime    done_time = 0.0;
    int         strobes   = 0;
    int         total     = 0;
    int         dones     = 0;
    logic [3:0] held_code = 4'd0;

    always @(negedge rep_rst) begin
        if (!searching) begin
            searching = 1'b1;
            strobes   = 0;
            if (vi_cycles() < SETTLE_CYCLES)
                fail($sformatf("vi_en high %0.1f cycles before the first charge window, %0d needed",
                               vi_cycles(), SETTLE_CYCLES));
            if (cal_done !== 1'b0)
                fail("cal_done still high at the first charge window");
            if (cold && ($realtime - en_rise) / PERIOD_NS < SYNC_CYCLES + HOLD_CYCLES)
                fail($sformatf("first charge window %0.1f cycles after en, %0d needed",
                               ($realtime - en_rise) / PERIOD_NS, SYNC_CYCLES + HOLD_CYCLES));
        end
    end

    always @(posedge strobe) begin
        strobes++;
        total++;
        if (!searching)
            fail("strobe outside a search");
        if ($realtime - window_start < PERIOD_NS - 0.001 || $realtime - window_start > PERIOD_NS + 0.001)
            fail($sformatf("charge window of %0.1f ns", $realtime - window_start));
        if (trial !== window_trial)
            fail($sformatf("trial moved from %0d to %0d in the charge window", window_trial, trial));
    end

    always @(posedge cal_done) begin
        done_time = $realtime;
        dones++;
        if (!searching)
            fail("cal_done without a search");
        else if (strobes != TRIALS)
            fail($sformatf("cal_done after %0d trials", strobes));
        searching = 1'b0;
    end

    always @(negedge rst_n)
        searching = 1'b0;

    // Sampled before the edge, so every value is the one held over the
    // cycle just ended. The found code may change only in reset or with a
    // cal_done, and is learnt again at the next sample with code_ovr low.
    int held_dones = -1;

    always @(posedge clk) begin
        if (rst_n !== 1'b1)
            held_dones = -1;
        else if (dones != held_dones) begin
            if (code_ovr === 1'b0) begin
                held_code  = code;
                held_dones = dones;
            end
        end else if (code !== (code_ovr ? code_in : held_code))
            fail($sformatf("code %0d with code_ovr %0d, code_in %0d and found code %0d, %s",
                           code, code_ovr, code_in, held_code, where()));
    end

    function automatic string where();
        string text;
        text = searching ? "in a search" : "between searches";
        return text;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus and checks
    // ------------------------------------------------------------------------

    // Inputs change on the falling edge, half a period from the clock edge
    // that samples them.
    task automatic next(input int cycles = 1);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic power_down();
        rst_n    = 1'b0;
        en       = 1'b0;
        cal_en   = 1'b0;
        code_ovr = 1'b0;
        code_in  = 4'd0;
        cold     = 1'b0;
        next(2);
        rst_n = 1'b1;
        next(2);
    endtask

    task automatic wait_strobes(input int count);
        int start;
        int cycles;
        start  = total;
        cycles = 0;
        while (total - start < count && cycles < WAIT_LIMIT) begin
            next();
            cycles++;
        end
        if (total - start < count)
            fail($sformatf("%0d of %0d strobes within %0d cycles", total - start, count, WAIT_LIMIT));
    endtask

    // Waits for the next cal_done, then checks its time from the stimulus
    // edge and the code found against the target.
    task automatic finish_search(input realtime from, input int limit);
        int      start;
        int      cycles;
        int      taken;
        start  = dones;
        cycles = 0;
        while (dones == start && cycles < WAIT_LIMIT) begin
            next();
            cycles++;
        end
        if (dones == start) begin
            fail($sformatf("no cal_done within %0d cycles", WAIT_LIMIT));
        end else begin
            taken = $rtoi($ceil((done_time - from) / PERIOD_NS));
            if (taken > limit)
                fail($sformatf("cal_done %0d cycles from the request, limit %0d", taken, limit));
            if (code_ovr === 1'b0 && code !== rounded(target))
                fail($sformatf("code %0d for target %0.2f, expected %0d", code, target, rounded(target)));
            if (code_ovr === 1'b1 && code !== code_in)
                fail($sformatf("code %0d with code_ovr high, code_in %0d", code, code_in));
            if (vi_en !== 1'b0)
                fail("vi_en still high after cal_done");
        end
        cold = 1'b0;
    endtask

    // The outputs must fall back to idle within IDLE_LIMIT cycles.
    task automatic expect_idle();
        int cycles;
        cycles = 0;
        while ((vi_en !== 1'b0 || strobe !== 1'b0 || rep_rst !== 1'b1 || cal_done !== 1'b0)
               && cycles < IDLE_LIMIT) begin
            next();
            cycles++;
        end
        if (vi_en !== 1'b0 || strobe !== 1'b0 || rep_rst !== 1'b1 || cal_done !== 1'b0)
            fail($sformatf("not idle %0d cycles after the abort (vi_en %b, strobe %b, rep_rst %b, cal_done %b)",
                           IDLE_LIMIT, vi_en, strobe, rep_rst, cal_done));
        searching = 1'b0;
    endtask

    task automatic expect_quiet(input int cycles);
        int start;
        int count;
        start = dones;
        count = 0;
        while (count < cycles && vi_en === 1'b0 && rep_rst === 1'b1) begin
            next();
            count++;
        end
        if (vi_en !== 1'b0 || rep_rst !== 1'b1)
            fail("search started without a request");
        else if (dones != start || cal_done !== 1'b0)
            fail("cal_done rose without a request");
    endtask

    // Drops cal_en for one cycle and raises it again, with en already high.
    task automatic recalibrate(input real value);
        realtime from;
        target = value;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        from   = $realtime;
        finish_search(from, WARM_LIMIT);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Request before en, then a request right after cal_done
    task automatic cold_then_warm(input real first, input real second);
        case_name = $sformatf("cal_en before en, target %0.2f", first);
        power_down();
        target = first;
        cal_en = 1'b1;
        next(3);
        en      = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        finish_search(en_rise, COLD_LIMIT);

        case_name = $sformatf("cal_en again after cal_done, target %0.2f", second);
        recalibrate(second);
    endtask

    // cal_en rises count - 1 cycles after en, so that the synchroniser and
    // the request flop deliver the request while the hold count is count.
    task automatic request_at(input int count, input real value);
        case_name = $sformatf("request at hold count %0d", count);
        power_down();
        target  = value;
        en      = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        next(count - 1);
        cal_en = 1'b1;
        finish_search(en_rise, COLD_LIMIT);
    endtask

    task automatic reset_release();
        case_name = "cal_en high at reset release";
        rst_n  = 1'b0;
        en     = 1'b1;
        cal_en = 1'b1;
        target = 6.3;
        next(2);
        rst_n   = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        finish_search(en_rise, COLD_LIMIT);
    endtask

    task automatic reset_in_search();
        case_name = "rst_n pulsed in a search";
        target = 5.2;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        wait_strobes(2);
        rst_n = 1'b0;
        #1;
        if (vi_en !== 1'b0 || strobe !== 1'b0 || rep_rst !== 1'b1 || cal_done !== 1'b0
            || trial !== 4'd0 || code !== 4'd0)
            fail("outputs not at their reset values in reset");
        next();
        target  = 9.7;
        rst_n   = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        finish_search(en_rise, COLD_LIMIT);
    endtask

    task automatic en_drop_in_search();
        case_name = "en dropped after cal_done";
        en = 1'b0;
        expect_idle();
        expect_quiet(10);

        case_name = "en back with cal_en high after cal_done";
        target  = 13.2;
        en      = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        finish_search(en_rise, COLD_LIMIT);

        case_name = "en dropped in a search";
        target = 12.3;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        wait_strobes(1);
        en = 1'b0;
        expect_idle();
        expect_quiet(10);

        case_name = "en back with cal_en high";
        target  = 2.4;
        en      = 1'b1;
        en_rise = $realtime;
        cold    = 1'b1;
        finish_search(en_rise, COLD_LIMIT);
    endtask

    task automatic en_drop_without_request();
        realtime from;
        case_name = "en dropped in a search with cal_en low";
        target = 11.2;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        next(3);
        cal_en = 1'b0;
        wait_strobes(1);
        en = 1'b0;
        expect_idle();
        next(10);
        en = 1'b1;
        expect_quiet(QUIET_CYCLES);

        case_name = "cal_en after en returned without a request";
        cal_en = 1'b1;
        from   = $realtime;
        finish_search(from, WARM_LIMIT);
    endtask

    task automatic request_in_search();
        realtime from;
        case_name = "request in a search";
        target = 4.4;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        from   = $realtime;
        wait_strobes(2);
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        finish_search(from, WARM_LIMIT);

        case_name = "search held from a request in a search";
        target = 10.49;
        finish_search(done_time, WARM_LIMIT);
    endtask

    task automatic override_in_search();
        realtime from;
        case_name = "code_ovr toggled in a search";
        target = 13.6;
        cal_en = 1'b0;
        next();
        cal_en = 1'b1;
        from   = $realtime;
        wait_strobes(1);
        code_in  = ~held_code;
        code_ovr = 1'b1;
        wait_strobes(1);
        code_in = 4'd3;
        wait_strobes(1);
        code_ovr = 1'b0;
        finish_search(from, WARM_LIMIT);

        case_name = "code_ovr held through the end of a search";
        target   = 1.2;
        code_in  = 4'd11;
        code_ovr = 1'b1;
        recalibrate(1.2);
        code_ovr = 1'b0;
        next();
        if (code !== rounded(target))
            fail($sformatf("code %0d after code_ovr fell, expected %0d", code, rounded(target)));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    function automatic real sweep_target(input int count);
        case (count)
            20:      return  0.30;
            21:      return  1.70;
            22:      return  3.10;
            23:      return  4.40;
            24:      return  5.80;
            25:      return  7.20;
            26:      return  8.60;
            27:      return  9.90;
            28:      return 11.30;
            29:      return 12.70;
            30:      return 14.10;
            default: return 15.40;
        endcase
    endfunction

    initial begin
        // Targets near both ends, either side of half-way points
        cold_then_warm(-0.70, 16.60);
        cold_then_warm( 0.20, 14.51);
        cold_then_warm( 0.49, 14.49);
        cold_then_warm( 0.51,  7.49);
        cold_then_warm( 3.30,  7.51);
        cold_then_warm( 6.20,  0.51);
        cold_then_warm( 7.49,  0.49);
        cold_then_warm( 7.51, 11.80);
        cold_then_warm(10.80,  3.62);
        cold_then_warm(14.49,  8.49);
        cold_then_warm(14.51,  5.51);
        cold_then_warm(15.30, -0.30);

        // Requests around the settle point, each on its own target
        for (int count = 20; count <= 31; count++)
            request_at(count, sweep_target(count));

        reset_release();
        reset_in_search();
        en_drop_in_search();
        en_drop_without_request();
        request_in_search();
        override_in_search();

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(WATCHDOG_NS);
        fail("watchdog, the sequence did not end");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
