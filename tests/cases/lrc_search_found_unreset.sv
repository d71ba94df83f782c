// ----------------------------------------------------------------------------
// lrc_search_found_unreset.sv : lrc_search with found out of reset
// ----------------------------------------------------------------------------

module lrc_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [3:0] trial,
    output logic       rep_rst,
    output logic       strobe,
    output logic       vi_en,
    output logic [3:0] found,
    output logic       cal_done
);

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam int         HOLD_CYCLES   = 32;
    localparam int         SETTLE_CYCLES = 8;
    localparam logic [4:0] SETTLE_POINT  = 5'(HOLD_CYCLES - 1 - SETTLE_CYCLES);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        RESET  = 2'd1,
        CHARGE = 2'd2,
        DECIDE = 2'd3
    } state_t;

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] en_sync;
    logic [1:0] cal_en_sync;
    logic       cal_en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync     <= 2'b00;
            cal_en_sync <= 2'b00;
            cal_en_last <= 1'b0;
        end else begin
            en_sync     <= {en_sync[0], en};
            cal_en_sync <= {cal_en_sync[0], cal_en};
            cal_en_last <= cal_en_sync[1];
        end
    end

    logic en_on;
    logic cal_en_on;
    logic cal_en_rise;

    assign en_on       = en_sync[1];
    assign cal_en_on   = cal_en_sync[1];
    assign cal_en_rise = cal_en_on && !cal_en_last;

    // ------------------------------------------------------------------------
    // Enable hold and replica settling
    // ------------------------------------------------------------------------

    // One counter serves both waits. It counts the cycles of en high up to
    // HOLD_CYCLES, which covers the bias start-up. vi_en rises at the settle
    // point, SETTLE_CYCLES before the count ends, so that the V/I loop settles
    // inside the hold. A request that finds the count past the settle point
    // with vi_en still low rewinds the counter to it, because the loop would
    // otherwise get less than SETTLE_CYCLES before the first trial.
    state_t     state;
    logic       request;
    logic       start;
    logic [4:0] wait_count;
    logic       wait_done;
    logic       wait_late;
    logic       wait_past;

    assign wait_done = (wait_count == 5'(HOLD_CYCLES - 1));
    assign wait_late = (wait_count >= SETTLE_POINT);
    assign wait_past = (wait_count >= SETTLE_POINT + 5'd1);
    assign start     = en_on && (state == IDLE) && request && wait_done && vi_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wait_count <= '0;
        else if (!en_on)
            wait_count <= '0;
        else if (request && wait_past && !vi_en)
            wait_count <= SETTLE_POINT;
        else if (!wait_done)
            wait_count <= wait_count + 5'd1;
    end

    // ------------------------------------------------------------------------
    // Request
    // ------------------------------------------------------------------------

    // en low with cal_en high also requests, so that a standby with cal_en
    // held high calibrates again when en returns.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            request <= 1'b0;
        else if (cal_en_rise || (!en_on && cal_en_on))
            request <= 1'b1;
        else if (start)
            request <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    logic [1:0] bit_index;
    logic [3:0] result;
    logic [3:0] result_next;
    state_t     state_next;

    always_comb begin
        state_next = state;
        case (state)
            IDLE:    if (start) state_next = RESET;
            RESET:   state_next = CHARGE;
            CHARGE:  state_next = DECIDE;
            DECIDE:  if (bit_index == 2'd0) state_next = IDLE;
                     else                   state_next = RESET;
            default: state_next = IDLE;
        endcase
        if (!en_on)
            state_next = IDLE;
    end

    // A kept bit means the replica charged past Vth, so its capacitance (and
    // the filter's) is still too small.
    always_comb begin
        result_next = result;
        if (start) begin
            result_next = 4'b1000;
        end else if (state == DECIDE) begin
            result_next[bit_index] = cmp;
            if (bit_index != 2'd0)
                result_next[bit_index - 2'd1] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 2'd3;
            result    <= 4'b0000;
        end else begin
            state  <= state_next;
            result <= result_next;
            if (!en_on || start)
                bit_index <= 2'd3;
            else if (state == DECIDE && bit_index != 2'd0)
                bit_index <= bit_index - 2'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // rep_rst falls and strobe rises, each from a flop on a rising edge, so the
    // charge window is one clock period to within the skew of two matched
    // flops. The replica stays out of reset through the decide cycle and is
    // reset in the next one, so that the comparator decides while the ramp still
    // rises, and not on a node that the reset switch is already discharging.
    logic       search_end;

    assign search_end = en_on && (state == DECIDE) && (bit_index == 2'd0);
    assign trial      = (state == IDLE) ? 4'b0000 : result;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rep_rst    <= 1'b1;
            strobe     <= 1'b0;
            vi_en      <= 1'b0;
            cal_done   <= 1'b0;
        end else begin
            rep_rst <= (state_next != CHARGE) && (state_next != DECIDE);
            strobe  <= (state_next == DECIDE);
            vi_en   <= en_on && !search_end && ((state != IDLE) || (request && wait_late));
            if (!en_on || start)
                cal_done <= 1'b0;
            else if (search_end)
                cal_done <= 1'b1;
        end
    end

    // found left without its reset
    always_ff @(posedge clk)
        if (search_end)
            found <= result_next;

endmodule
