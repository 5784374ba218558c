// ----------------------------------------------------------------------------
// tune_ctrl.sv   search logic of the tuning loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tune_ctrl #(
    // Windows in log2 of CLK cycles. TARGET is a count over the full window,
    // and a short count is scaled up to it before the comparison.
    parameter int SHORT_LOG2   = 8,
    parameter int FULL_LOG2    = 11,

    // Waits in CLK cycles before a count. After AMP_SETTLE cycles, an
    // AMP_OK that has been high for the last AMP_SETTLE cycles starts the
    // count early, so the master must drop AMP_OK within AMP_SETTLE cycles
    // of a code step that moves its amplitude. A master's start-up
    // overshoot passes through the window briefly and starts no count.
    parameter int START_WAIT   = 256,   // master start-up from OSC_EN
    parameter int SETTLE       = 64,    // after each code change
    parameter int AMP_SETTLE   = 16,

    // CLK cycles for a count to come back after its window closes
    parameter int MCLK_TIMEOUT = 128,

    // The master is stopped after WATCHDOG MCLK cycles without a change of
    // CLK divided by 2**ALIVE_LOG2. WATCHDOG must exceed 2**(ALIVE_LOG2 - 1)
    // times the highest f_osc / f_ref, with room for the synchroniser.
    parameter int WATCHDOG     = 128,
    parameter int ALIVE_LOG2   = 5,

    // CLK cycles a new TARGET must hold before it is taken
    parameter int STABLE       = 4,

    // Search. Steps are powers of two. The short window decides the steps
    // from START_STEP down to FINE_STEP / 2, then the full window searches
    // again from FINE_STEP. A START_STEP below FINE_STEP starts on the full
    // window at START_CODE, for a bench that runs only the last decisions;
    // such a bench may also set FULL_LOG2 to SHORT_LOG2 and give TARGET as
    // a count over that window. The one repeated search after a missed lock
    // starts from RETRY_STEP.
    parameter int START_CODE   = 1024,
    parameter int START_STEP   = 512,
    parameter int FINE_STEP    = 32,
    parameter int RETRY_STEP   = 16
) (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        EN,
    input  logic        RANGE,
    input  logic        PD,
    input  logic [11:0] TARGET,
    input  logic        MCLK,
    input  logic        AMP_OK,
    output logic [10:0] CODE,
    output logic [14:0] DAC_T,
    output logic [6:0]  DAC_B,
    output logic        DAC_EN,
    output logic        OSC_EN,
    output logic        LOCKED,
    output logic        FAULT
);

    localparam int          SHIFT  = FULL_LOG2 - SHORT_LOG2;
    localparam int          SCALED = 12 + SHIFT;
    localparam int          AGE    = $clog2(STABLE + 1);
    localparam logic [10:0] FIRST  = 11'(START_CODE);
    localparam logic [10:0] TOP    = 11'h7ff;

    // search phases
    localparam logic [1:0] COARSE = 2'd0;
    localparam logic [1:0] FINE   = 2'd1;
    localparam logic [1:0] FINAL  = 2'd2;

    // states
    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] START    = 3'd1;
    localparam logic [2:0] SETTLING = 3'd2;
    localparam logic [2:0] COUNT    = 3'd3;
    localparam logic [2:0] READ     = 3'd4;
    localparam logic [2:0] DECIDE   = 3'd5;
    localparam logic [2:0] HOLD     = 3'd6;
    localparam logic [2:0] FAILED   = 3'd7;

    // ========================================================================
    // Reset and synchronisers
    // ========================================================================

    logic [1:0] reset_chain;
    logic       rstn;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)
            reset_chain <= 2'b00;
        else
            reset_chain <= {reset_chain[0], 1'b1};
    end

    assign rstn = reset_chain[1];

    logic        en_sync;
    logic        range_sync;
    logic        pd_sync;
    logic        amp_sync;
    logic [11:0] target_sync;
    logic        trip_sync;
    logic        ready_sync;
    logic        trip;
    logic        ready;
    logic [11:0] count;

    tune_sync #(.WIDTH(18)) synchroniser (
        .CLK  (CLK),
        .RSTN (rstn),
        .D    ({EN, RANGE, PD, AMP_OK, TARGET, trip, ready}),
        .Q    ({en_sync, range_sync, pd_sync, amp_sync, target_sync, trip_sync, ready_sync})
    );

    // TARGET bits can arrive in different cycles, so a new value is taken
    // only after it has held for STABLE cycles
    logic [11:0]    target_last;
    logic [11:0]    target_held;
    logic [AGE-1:0] target_age;

    always_ff @(posedge CLK or negedge rstn) begin
        if (!rstn) begin
            target_last <= '0;
            target_held <= '0;
            target_age  <= '0;
        end else if (target_sync != target_last) begin
            target_last <= target_sync;
            target_age  <= '0;
        end else if (target_age != AGE'(STABLE)) begin
            target_age <= target_age + 1'b1;
            if (target_age == AGE'(STABLE - 1))
                target_held <= target_last;
        end
    end

    // ========================================================================
    // MCLK domain
    // ========================================================================

    // Held in reset while the master is off, which is also while MCLK is
    // still, so the reset is released with no MCLK edge near
    logic                  osc_on;
    logic                  gate;
    logic [ALIVE_LOG2-1:0] alive;

    tune_mclk #(.WATCHDOG(WATCHDOG)) master_count (
        .MCLK  (MCLK),
        .RSTN  (osc_on),
        .GATE  (gate),
        .ALIVE (alive[ALIVE_LOG2-1]),
        .READY (ready),
        .COUNT (count),
        .TRIP  (trip)
    );

    // ========================================================================
    // Decision
    // ========================================================================

    logic [2:0]  state;
    logic [1:0]  phase;
    logic [10:0] code;
    logic [10:0] step;
    logic        retried;
    logic        range_search;
    logic [11:0] target_search;
    logic [11:0] measured;
    logic [11:0] last_count;
    logic [10:0] best_code;
    logic [11:0] best_error;
    logic [15:0] timer;
    logic [15:0] amp_high;
    logic        seen_low;
    logic [3:0]  outputs;

    function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
        distance = (a > b) ? a - b : b - a;
    endfunction

    logic [SCALED-1:0] scaled;
    logic              slow;
    logic [11:0]       sum;
    logic [10:0]       next_code;
    logic [11:0]       error;
    logic [11:0]       window;
    logic              take_final;
    logic [10:0]       chosen;
    logic              in_window;
    logic              end_code;

    // one step towards TARGET, held inside the code range
    assign scaled    = (phase == COARSE) ? SCALED'(measured) << SHIFT : SCALED'(measured);
    assign slow      = scaled < SCALED'(target_search);
    assign sum       = {1'b0, code} + {1'b0, step};
    assign next_code = slow ? (sum[11] ? TOP : sum[10:0])
                            : ((code < step) ? 11'd0 : code - step);

    // The search ends on the code nearest TARGET of all counted on the
    // full window, so LOCKED may rest on a count a few windows old; the
    // master does not drift in the 1 ms of a search. The step's count change
    // is that between the last two codes, which are one step apart.
    assign error      = distance(measured, target_search);
    assign window     = (distance(measured, last_count) > 12'd2) ? distance(measured, last_count)
                                                                  : 12'd2;
    assign take_final = error <= best_error;
    assign chosen     = take_final ? code : best_code;
    assign in_window  = (take_final ? error : best_error) <= window;
    assign end_code   = (chosen == 11'd0) || (chosen == TOP);

    // ========================================================================
    // Control
    // ========================================================================

    // what the search does this cycle
    localparam logic [2:0] STOP    = 3'd0;
    localparam logic [2:0] RESTART = 3'd1;
    localparam logic [2:0] FREEZE  = 3'd2;
    localparam logic [2:0] TRIPPED = 3'd3;
    localparam logic [2:0] RUN     = 3'd4;

    logic        running;
    logic        pending;
    logic [2:0]  control;
    logic [15:0] limit;
    logic [3:0]  flags;

    always_comb begin
        running = (state == START) || (state == SETTLING) || (state == COUNT)
                  || (state == READ) || (state == DECIDE);
        pending = range_sync != range_search || target_held != target_search;

        // enable, then a new RANGE or TARGET outside power-down, then
        // power-down, then the watchdog
        if (!en_sync)
            control = STOP;
        else if (state == IDLE || (!pd_sync && pending))
            control = RESTART;
        else if (pd_sync)
            control = FREEZE;
        else if (trip_sync && running)
            control = TRIPPED;
        else
            control = RUN;

        // last timer value of each timed state
        case (state)
            START:    limit = 16'(START_WAIT - 1);
            SETTLING: limit = 16'(SETTLE - 1);
            COUNT:    limit = (phase == COARSE) ? (16'd1 << SHORT_LOG2) - 16'd1
                                                : (16'd1 << FULL_LOG2) - 16'd1;
            default:  limit = 16'(MCLK_TIMEOUT);
        endcase

        // DAC_EN, OSC_EN, LOCKED and FAULT, registered with the search
        flags = {en_sync && state != IDLE && !pd_sync,
                 en_sync && running && !pd_sync,
                 en_sync && state == HOLD && !pd_sync && !pending,
                 en_sync && state == FAILED && !pending};
    end

    // ========================================================================
    // Search
    // ========================================================================

    always_ff @(posedge CLK or negedge rstn) begin
        if (!rstn) begin
            state         <= IDLE;
            phase         <= COARSE;
            code          <= FIRST;
            step          <= 11'(START_STEP);
            retried       <= 1'b0;
            range_search  <= 1'b0;
            target_search <= '0;
            measured      <= '0;
            last_count    <= '0;
            best_code     <= FIRST;
            best_error    <= '1;
            timer         <= '0;
            amp_high      <= '0;
            seen_low      <= 1'b0;
            gate          <= 1'b0;
            alive         <= '0;
            outputs       <= '0;
        end else begin
            alive   <= alive + 1'b1;
            outputs <= flags;

            if (!amp_sync)
                amp_high <= '0;
            else if (amp_high != '1)
                amp_high <= amp_high + 1'b1;

            case (control)
                STOP: begin
                    state <= IDLE;
                    code  <= FIRST;
                    gate  <= 1'b0;
                end

                RESTART: begin
                    state         <= START;
                    phase         <= (START_STEP >= FINE_STEP) ? COARSE : FINE;
                    code          <= FIRST;
                    step          <= 11'(START_STEP);
                    retried       <= 1'b0;
                    best_error    <= '1;
                    range_search  <= range_sync;
                    target_search <= target_held;
                    timer         <= '0;
                    gate          <= 1'b0;
                end

                // Power-down freezes the search. The window in progress is
                // dropped and counted again at the same code once the master
                // has restarted.
                FREEZE: begin
                    if (running) begin
                        state <= START;
                        timer <= '0;
                        gate  <= 1'b0;
                    end
                end

                TRIPPED: begin
                    state <= FAILED;
                    gate  <= 1'b0;
                end

                default: begin
                    case (state)
                        START, SETTLING: begin
                            timer <= timer + 1'b1;
                            if (timer == limit || (timer >= 16'(AMP_SETTLE) && amp_high >= 16'(AMP_SETTLE))) begin
                                state    <= COUNT;
                                timer    <= '0;
                                gate     <= 1'b1;
                                seen_low <= 1'b0;
                            end
                        end

                        COUNT: begin
                            timer <= timer + 1'b1;
                            if (!ready_sync && !seen_low)
                                seen_low <= 1'b1;
                            if (timer == limit) begin
                                state <= READ;
                                timer <= '0;
                                gate  <= 1'b0;
                            end
                        end

                        // A READY still high from the window before is not
                        // taken. The count bus holds still from READY to the
                        // next window.
                        READ: begin
                            timer <= timer + 1'b1;
                            if (!ready_sync)
                                seen_low <= 1'b1;
                            if (ready_sync && seen_low) begin
                                measured <= count;
                                state    <= DECIDE;

                            // no MCLK
                            end else if (timer == limit) begin
                                state <= FAILED;
                            end
                        end

                        DECIDE: begin
                            timer <= '0;
                            state <= SETTLING;
                            case (phase)
                                COARSE: begin
                                    code <= next_code;
                                    if ((step >> 1) < 11'(FINE_STEP / 2)) begin
                                        phase      <= FINE;
                                        step       <= 11'(FINE_STEP);
                                        best_error <= '1;
                                    end else begin
                                        step <= step >> 1;
                                    end
                                end

                                // A count equal to TARGET ends the search
                                FINE: if (error == 12'd0) begin
                                    state <= (code == 11'd0 || code == TOP) ? FAILED : HOLD;
                                end else begin
                                    if (take_final) begin
                                        best_code  <= code;
                                        best_error <= error;
                                    end
                                    last_count <= measured;
                                    code       <= next_code;
                                    if (step == 11'd1)
                                        phase <= FINAL;
                                    else
                                        step <= step >> 1;
                                end

                                default: begin
                                    code <= chosen;
                                    if (end_code) begin
                                        state <= FAILED;
                                    end else if (in_window) begin
                                        state <= HOLD;
                                    end else if (!retried) begin
                                        retried    <= 1'b1;
                                        phase      <= FINE;
                                        step       <= 11'(RETRY_STEP);
                                        best_error <= '1;
                                    end else begin
                                        state <= FAILED;
                                    end
                                end
                            endcase
                        end

                        default: ;
                    endcase
                end
            endcase
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    // The code only moves while the master runs and a count waits SETTLE
    // after it, so the DAC lines are decoded without a register
    assign CODE   = code;
    assign DAC_T  = 15'((16'd1 << code[10:7]) - 16'd1);
    assign DAC_B  = code[6:0];

    // The watchdog acts without CLK
    assign osc_on = outputs[2];
    assign DAC_EN = outputs[3];
    assign OSC_EN = outputs[2] && !trip;
    assign LOCKED = outputs[1];
    assign FAULT  = outputs[0] || trip;

endmodule
