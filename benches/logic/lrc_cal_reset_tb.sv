// ----------------------------------------------------------------------------
// lrc_cal_reset_tb.sv : unknown outputs of lrc_cal in and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lrc_cal_reset_tb;

    // ------------------------------------------------------------------------
    // Timing and limits
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS    = 50.0;
    localparam real DECIDE_NS    = 5.0;
    localparam real POWER_UP_NS  = 2.0;
    localparam real SKEW_NS      = 7.0;
    localparam real WATCHDOG_NS  = 1.0e6;
    localparam int  RESET_CYCLES = 4;
    localparam int  HELD_CYCLES  = 64;
    localparam int  WAIT_LIMIT   = 200;
    localparam int  OUTPUT_BITS  = 12;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    // rst_n has no initial value, so that it falls from X at POWER_UP_NS and
    // the asynchronous resets see an edge. An initial value gives none in Icarus.
    logic       clk      = 1'b0;
    logic       rst_n;
    logic       en       = 1'b0;
    logic       cal_en   = 1'b0;
    logic       code_ovr = 1'b0;
    logic [3:0] code_in  = 4'd5;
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
    // Unknown outputs
    // ------------------------------------------------------------------------

    // The count is taken bit by bit. Every output bit (12 in all) that is X or
    // Z at a checked instant adds one, so a wholly unknown code adds four.
    int    unknown_outputs = 0;
    string case_name       = "power-up reset";
    logic  checking        = 1'b0;

    task automatic check(input string instant);
        logic [OUTPUT_BITS-1:0] outputs;
        int                     count;
        outputs = {trial, rep_rst, strobe, vi_en, code, cal_done};
        count   = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        if (count > 0) begin
            unknown_outputs += count;
            $display("FAIL %s at %0.1f ns, %s: %0d unknown (trial %b, rep_rst %b, strobe %b, vi_en %b, code %b, cal_done %b)",
                     case_name, $realtime, instant, count, trial, rep_rst, strobe, vi_en, code, cal_done);
        end
    endtask

    // Sampled before the edge, so every value is the one held over the cycle
    // just ended, in reset and out of it.
    always @(posedge clk)
        if (checking)
            check("before a rising edge");

    // Every flop of lrc_cal resets asynchronously, so the outputs must be
    // known as soon as rst_n falls, ahead of any clock edge.
    always @(negedge rst_n)
        #1 check("1 ns after rst_n fell");

    // A sequence cut short would give a count over fewer instants, so it ends
    // without the closing line and the runner fails it.
    task automatic abandon(input string message);
        $display("FAIL %s at %0.1f ns: %s, so the sequence stops here", case_name, $realtime, message);
        $finish(0);
    endtask

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // target is the unrounded code that matches the replica to the clock.
    real  target     = 0.0;
    logic comparator = 1'b1;

    always @(posedge strobe)
        if (comparator)
            cmp <= #(DECIDE_NS) (real'(trial) - 0.5 < target);

    always @(negedge strobe)
        if (comparator)
            cmp <= #1 1'b0;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Inputs change on the falling edge, half a period from the clock edge
    // that samples them.
    task automatic next(input int cycles = 1);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic wait_done(input logic level, input string what);
        int cycles;
        cycles = 0;
        while (cal_done !== level && cycles < WAIT_LIMIT) begin
            next();
            cycles++;
        end
        if (cal_done !== level)
            abandon($sformatf("no %s within %0d cycles", what, WAIT_LIMIT));
    endtask

    task automatic wait_strobes(input int count);
        int seen;
        int cycles;
        seen   = 0;
        cycles = 0;
        while (seen < count && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            if (strobe === 1'b1)
                seen++;
            next();
            cycles++;
        end
        if (seen < count)
            abandon($sformatf("%0d of %0d strobes within %0d cycles", seen, count, WAIT_LIMIT));
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        next(RESET_CYCLES);
        rst_n = 1'b1;
    endtask

    // Drops cal_en for one cycle and raises it again, with en already high.
    task automatic calibrate(input logic override, input real value);
        target   = value;
        code_ovr = override;
        cal_en   = 1'b0;
        next();
        cal_en = 1'b1;
        if (cal_done === 1'b1)
            wait_done(1'b0, "fall of cal_done");
        wait_done(1'b1, "cal_done");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic power_up();
        case_name = "power-up reset";
        #(POWER_UP_NS);
        checking = 1'b1;
        reset_pulse();
    endtask

    task automatic full_calibrations();
        en = 1'b1;
        case_name = "calibration with code_ovr low";
        calibrate(1'b0, 7.3);
        case_name = "calibration with code_ovr high";
        code_in = 4'd10;
        calibrate(1'b1, 2.6);
        case_name = "calibration after code_ovr fell";
        calibrate(1'b0, 12.4);
    endtask

    // rst_n falls off the clock grid and rises on a falling edge, and the
    // search that follows starts from cal_en held high through the reset.
    task automatic reset_in_search();
        case_name = "rst_n pulsed in a search";
        target   = 9.7;
        code_ovr = 1'b0;
        cal_en   = 1'b0;
        next();
        cal_en = 1'b1;
        wait_strobes(2);
        #(SKEW_NS);
        reset_pulse();
        case_name = "calibration after rst_n in a search";
        wait_done(1'b1, "cal_done");
    endtask

    // Each input level is held through a reset and the cycles after it,
    // long enough for a whole search when en and cal_en are high.
    task automatic held_inputs();
        comparator = 1'b0;
        next();
        for (int levels = 0; levels < 16; levels++) begin
            {en, cal_en, cmp, code_ovr} = 4'(levels);
            case_name = $sformatf("en %b, cal_en %b, cmp %b and code_ovr %b held", en, cal_en, cmp, code_ovr);
            reset_pulse();
            next(HELD_CYCLES);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        power_up();
        full_calibrations();
        reset_in_search();
        held_inputs();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #(WATCHDOG_NS);
        abandon("watchdog");
    end

endmodule
