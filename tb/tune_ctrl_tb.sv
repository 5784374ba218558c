// ----------------------------------------------------------------------------
// tune_ctrl_tb.sv   self-checking testbench of the tuning logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// MET is set when CONDITION holds within CYCLES cycles of CLK
`define WITHIN(CYCLES, CONDITION, MET) \
    begin \
        MET = 1'b0; \
        for (int cycle = 0; cycle <= (CYCLES); cycle++) begin \
            if (CONDITION) begin \
                MET = 1'b1; \
                break; \
            end \
            @(posedge CLK); \
        end \
    end

module tune_ctrl_tb;

    // ========================================================================
    // Bench values
    // ========================================================================

    localparam real F_REF_MHZ    = 16.368;
    localparam real PERIOD_NS    = 1000.0 / F_REF_MHZ;
    localparam real K_FC         = 1.0882;
    localparam int  FULL_CYCLES  = 2048;
    localparam int  START_CODE   = 1024;
    localparam int  TOP_CODE     = 2047;
    localparam real FLOOR_UA     = 4.0;
    localparam real STEP_UA      = 0.021;

    // limits
    localparam int  CALIBRATION_LIMIT = 32768;
    localparam int  HUNG_CYCLES       = 40000;
    localparam int  RESPONSE_CYCLES   = 12;        // outputs after a change of input
    localparam int  WATCHDOG_LIMIT    = 256;       // MCLK cycles from CLK stopping to OSC_EN low
    localparam real CLK_STOP_NS       = 200000.0;

    // A count equal to TARGET may end a search after its first full
    // window, so cases that act during a search do so before this cycle
    localparam int  SEARCHING         = 3000;

    // A target within REACH_MARGIN counts of the count at code 1 or 2046
    // may end at an end code, so only targets further inside must lock.
    // The sweep runs SWEEP_EXTRA counts beyond the DAC's reach each way.
    localparam int  REACH_MARGIN      = 2;
    localparam int  SWEEP_EXTRA       = 4;

    // Master model. The first edge comes START_NS after OSC_EN plus up to
    // one period at random, which sets the gate phase of every run, and
    // AMP_OK rises AMP_NS after it. f_osc follows ITUNE LAG_NS late. A step
    // of ITUNE by more than AMP_MOVE in natural log drops AMP_OK from
    // AMP_DROP_NS to AMP_BACK_NS after the step.
    localparam real START_NS     = 2500.0;
    localparam real AMP_NS       = 1500.0;
    localparam real LAG_NS       = 300.0;
    localparam real AMP_MOVE     = 0.1;
    localparam real AMP_DROP_NS  = 150.0;
    localparam real AMP_BACK_NS  = 1500.0;
    localparam int  SEED         = 1789;

    localparam int  LAWS         = 2;
    localparam int  ROWS         = 32;

    // case groups
    localparam int  SWEEP_TT     = 0;
    localparam int  SWEEP_SS_HOT = 1;
    localparam int  RANGE_ENDS   = 2;
    localparam int  CHANGES      = 3;
    localparam int  POWER_DOWN   = 4;
    localparam int  UNREACHABLE  = 5;
    localparam int  MCLK_STOP    = 6;
    localparam int  CLK_STOP     = 7;
    localparam int  RETRY        = 8;
    localparam int  GROUPS       = 9;

    // run outcomes
    localparam int  HUNG         = 0;
    localparam int  LOCK         = 1;
    localparam int  FAULTED      = 2;

    string law_names   [LAWS]   = '{"tt", "ss_hot"};
    string group_names [GROUPS] = '{"sweep_tt", "sweep_ss_hot", "range_end",
                                    "change", "pd", "unreachable",
                                    "mclk_stop", "clk_stop", "retry"};

    // ========================================================================
    // Logic under test
    // ========================================================================

    logic        CLK    = 1'b0;
    logic        RSTN   = 1'b0;
    logic        EN     = 1'b0;
    logic        RANGE  = 1'b0;
    logic        PD     = 1'b0;
    logic [11:0] TARGET = '0;
    logic        MCLK   = 1'b0;
    logic        AMP_OK = 1'b0;
    logic [10:0] CODE;
    logic [14:0] DAC_T;
    logic [6:0]  DAC_B;
    logic        DAC_EN;
    logic        OSC_EN;
    logic        LOCKED;
    logic        FAULT;

    tune_ctrl dut (.*);

    // ========================================================================
    // Reference clock
    // ========================================================================

    // stops low
    bit clk_run = 1'b1;

    always begin
        #(PERIOD_NS / 2.0);
        CLK = clk_run;
        #(PERIOD_NS / 2.0);
        CLK = 1'b0;
    end

    // ========================================================================
    // Laws
    // ========================================================================

    real law_itune [LAWS][ROWS];
    real law_fosc  [LAWS][2][ROWS];
    int  law_rows  [LAWS];

    task automatic read_law(input int law, input string path);
        int    channel;
        int    fields;
        int    row;
        string line;
        string extra;
        real   itune;
        real   low;
        real   high;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "cannot open law file %s", path);
        row = 0;
        while ($fgets(line, channel) > 0) begin
            fields = $sscanf(line, "%s", extra);
            if (fields < 1 || extra.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%f %f %f %s", itune, low, high, extra);
            if (fields != 3)
                $fatal(1, "%s: garbled row '%s'", path, line);
            if (row == ROWS)
                $fatal(1, "%s: more than %0d rows", path, ROWS);
            if (itune <= 0.0 || low <= 0.0 || high <= 0.0
                || (row > 0 && itune <= law_itune[law][row - 1]))
                $fatal(1, "%s: row %0d is not a rising positive law", path, row + 1);
            law_itune[law][row]   = itune;
            law_fosc[law][0][row] = low;
            law_fosc[law][1][row] = high;
            row++;
        end
        $fclose(channel);
        if (row < 2)
            $fatal(1, "%s: fewer than two rows", path);
        law_rows[law] = row;
    endtask

    // f_osc in MHz, log-log between rows and along the end segments beyond
    function automatic real fosc_mhz(input int law, input int band, input real itune_ua);
        int  segment;
        real x0, x1, y0, y1;
        segment = 0;
        for (int row = 1; row < law_rows[law] - 1; row++)
            if (itune_ua > law_itune[law][row])
                segment = row;
        x0 = $ln(law_itune[law][segment]);
        x1 = $ln(law_itune[law][segment + 1]);
        y0 = $ln(law_fosc[law][band][segment]);
        y1 = $ln(law_fosc[law][band][segment + 1]);
        return $exp(y0 + (y1 - y0) * ($ln(itune_ua) - x0) / (x1 - x0));
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real code_ua(input int code);
        return FLOOR_UA + STEP_UA * code;
    endfunction

    // full-window count of the master at a code, without gating
    function automatic real true_count(input int law, input int band, input int code);
        return fosc_mhz(law, band, code_ua(code)) * FULL_CYCLES / F_REF_MHZ;
    endfunction

    // larger of 2 counts and the count change of one step either side
    function automatic real lock_window(input int law, input int band, input int code);
        real window;
        window = 2.0;
        if (code < TOP_CODE && true_count(law, band, code + 1) - true_count(law, band, code) > window)
            window = true_count(law, band, code + 1) - true_count(law, band, code);
        if (code > 0 && true_count(law, band, code) - true_count(law, band, code - 1) > window)
            window = true_count(law, band, code) - true_count(law, band, code - 1);
        return window;
    endfunction

    function automatic int count_target(input real fc_mhz);
        return int'(fc_mhz / K_FC * FULL_CYCLES / F_REF_MHZ);
    endfunction

    // code whose count is nearest the target
    function automatic int nearest_code(input int law, input int band, input int target);
        int best;
        best = 0;
        for (int code = 1; code <= TOP_CODE; code++)
            if (magnitude(true_count(law, band, code) - target) < magnitude(true_count(law, band, best) - target))
                best = code;
        return best;
    endfunction

    // ========================================================================
    // DAC and master
    // ========================================================================

    int  law_now     = 0;
    bit  amp_present = 1'b1;
    bit  master_dead = 1'b0;
    int  seed        = SEED;
    real itune_ua    = 0.0;
    real itune_last  = FLOOR_UA;
    real fosc_goal   = 1.0;
    real amp_bad_from = -1.0;
    real amp_bad_to   = -1.0;
    int  dac_errors  = 0;

    // The DAC is driven by the segment lines, so CODE is checked against
    // them wherever a run ends
    always @(DAC_T or DAC_B or DAC_EN) begin
        int ones;
        ones = $countones(DAC_T);
        if (!$isunknown(DAC_T) && DAC_T !== 15'((16'd1 << ones) - 16'd1))
            dac_errors++;
        itune_ua = DAC_EN ? code_ua(ones * 128 + int'(DAC_B)) : 0.0;
    end

    real half_ns = 500.0;

    // A master that reads coarse_ratio times fast during the short-window
    // decisions puts their result off by a known amount
    real coarse_ratio = 1.0;
    bit  amp_settled  = 1'b0;

    always @(itune_ua or RANGE or law_now or dut.phase or coarse_ratio) begin
        if (itune_ua > 0.0) begin
            fosc_goal = fosc_mhz(law_now, int'(RANGE), itune_ua)
                        * ((dut.phase == 2'd0) ? coarse_ratio : 1.0);
            half_ns <= #(LAG_NS) 500.0 / fosc_goal;
            if (magnitude($ln(itune_ua / itune_last)) > AMP_MOVE) begin
                amp_bad_from = $realtime + AMP_DROP_NS;
                amp_bad_to   = $realtime + AMP_BACK_NS;
                amp_settled  = 1'b0;
            end
            itune_last = itune_ua;
        end
    end

    function automatic real random_fraction();
        return ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    // AMP_OK is worked out at rising edges of MCLK until it settles
    wire master_on = OSC_EN === 1'b1 && !master_dead;

    initial begin
        realtime started;
        forever begin
            MCLK        = 1'b0;
            AMP_OK      = 1'b0;
            amp_settled = 1'b0;
            wait (master_on);
            started = $realtime + START_NS + random_fraction() * 1000.0 / fosc_goal;
            #(started - $realtime);
            while (master_on) begin
                MCLK = 1'b1;
                if (!amp_settled) begin
                    AMP_OK = amp_present && $realtime >= started + AMP_NS
                             && !($realtime >= amp_bad_from && $realtime < amp_bad_to);
                    amp_settled = $realtime >= started + AMP_NS && $realtime >= amp_bad_to;
                end
                #(half_ns);
                MCLK = 1'b0;
                #(half_ns);
            end
        end
    end

    // ========================================================================
    // Event counts
    // ========================================================================

    int locked_rises = 0;
    int fault_rises  = 0;
    int osc_rises    = 0;
    int code_changes = 0;
    int top_codes    = 0;

    always @(posedge LOCKED) locked_rises++;
    always @(posedge FAULT)  fault_rises++;
    always @(posedge OSC_EN) osc_rises++;
    always @(CODE)           code_changes++;
    always @(CODE)           if (CODE == 11'(TOP_CODE)) top_codes++;

    // ========================================================================
    // Checks
    // ========================================================================

    int group_fails [GROUPS];
    int group_runs  [GROUPS];
    int sweep_faults   [LAWS];
    int sweep_outside  [LAWS];
    int longest        = 0;
    real sweep_cycles  = 0.0;
    int clk_stop_most  = 0;

    task automatic fail(input int group, input string message);
        group_fails[group]++;
        $display("FAIL %s: %s", group_names[group], message);
    endtask

    // Waits for LOCKED or FAULT; cycles are counted from the call
    task automatic wait_end(output int cycles, output int outcome);
        realtime start;
        start = $realtime;
        fork
            wait (LOCKED === 1'b1 || FAULT === 1'b1);
            #(HUNG_CYCLES * PERIOD_NS);
        join_any
        disable fork;
        cycles  = int'(($realtime - start) / PERIOD_NS);
        outcome = (LOCKED === 1'b1) ? LOCK : (FAULT === 1'b1) ? FAULTED : HUNG;
        if (cycles > longest)
            longest = cycles;
    endtask

    function automatic string outcome_name(input int outcome);
        return (outcome == LOCK) ? "LOCKED" : (outcome == FAULTED) ? "FAULT" : "no end";
    endfunction

    // A run that locked: the code's count within the lock window, the
    // master off, the DAC on and driven with CODE
    task automatic judge_lock(input int group, input string label, input int law, input int band,
                              input int target, output bit outside);
        real count;
        real window;
        int  code;
        code   = int'(CODE);
        count  = true_count(law, band, code);
        window = lock_window(law, band, code);
        outside = magnitude(count - target) > window;
        if (outside)
            fail(group, $sformatf("%s: LOCKED at code %0d, count %.2f against target %0d, window %.2f",
                                  label, code, count, target, window));
        repeat (2) @(posedge CLK);
        if (OSC_EN !== 1'b0 || DAC_EN !== 1'b1)
            fail(group, $sformatf("%s: locked with OSC_EN %b, DAC_EN %b", label, OSC_EN, DAC_EN));
        if (DAC_T !== 15'((16'd1 << CODE[10:7]) - 16'd1) || DAC_B !== CODE[6:0])
            fail(group, $sformatf("%s: DAC lines %h %h against CODE %0d", label, DAC_T, DAC_B, CODE));
    endtask

    // Waits for the end of a search that must lock
    task automatic expect_lock(input int group, input string label, input int law, input int band,
                               input int target);
        int cycles;
        int outcome;
        bit outside;
        wait_end(cycles, outcome);
        if (outcome != LOCK)
            fail(group, $sformatf("%s: %s after %0d cycles, target %0d", label,
                                  outcome_name(outcome), cycles, target));
        else
            judge_lock(group, label, law, band, target, outside);
    endtask

    // Reset with the inputs set, then release
    task automatic start_run(input int law, input int band, input int target, input bit amp);
        law_now     = law;
        amp_present = amp;
        master_dead = 1'b0;
        clk_run     = 1'b1;
        RANGE       = band[0];
        TARGET      = 12'(target);
        EN          = 1'b1;
        PD          = 1'b0;
        RSTN        = 1'b0;
        @(negedge CLK);
        @(negedge CLK);
        RSTN = 1'b1;
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    // Every count over the DAC's reach in both ranges. AMP_OK is present on
    // odd targets and missing on even ones, so both starts of a count run.
    task automatic sweep(input int law);
        int    group;
        int    cycles;
        int    outcome;
        int    first;
        int    last;
        real   reach_low;
        real   reach_high;
        bit    outside;
        bit    reachable;
        string label;
        group = (law == 0) ? SWEEP_TT : SWEEP_SS_HOT;
        for (int band = 0; band < 2; band++) begin
            first      = $rtoi($floor(true_count(law, band, 0))) - SWEEP_EXTRA;
            last       = $rtoi($ceil(true_count(law, band, TOP_CODE))) + SWEEP_EXTRA;
            reach_low  = true_count(law, band, 1) + REACH_MARGIN;
            reach_high = true_count(law, band, TOP_CODE - 1) - REACH_MARGIN;
            for (int target = first; target <= last; target++) begin
                label = $sformatf("%s range %0d target %0d", law_names[law], band, target);
                reachable = target >= reach_low && target <= reach_high;
                start_run(law, band, target, target % 2 != 0);
                wait_end(cycles, outcome);
                group_runs[group]++;
                sweep_cycles += cycles;
                if (outcome == HUNG) begin
                    fail(group, $sformatf("%s: no end in %0d cycles", label, HUNG_CYCLES));
                end else begin
                    if (cycles > CALIBRATION_LIMIT)
                        fail(group, $sformatf("%s: %0d cycles", label, cycles));
                    if (outcome == LOCK) begin
                        judge_lock(group, label, law, band, target, outside);
                        if (outside)
                            sweep_outside[law]++;
                    end else if (reachable) begin
                        sweep_faults[law]++;
                        fail(group, $sformatf("%s: FAULT at code %0d, reachable", label, CODE));
                    end
                end
            end
        end
    endtask

    // The four range ends at both laws, four gate phases each
    task automatic range_ends();
        real   ends [4] = '{4.0, 7.5, 7.0, 14.0};
        int    target;
        int    band;
        string label;
        for (int law = 0; law < LAWS; law++)
            for (int index = 0; index < 4; index++)
                for (int repeat_index = 0; repeat_index < 4; repeat_index++) begin
                    band   = index / 2;
                    target = count_target(ends[index]);
                    label  = $sformatf("%s %.1f MHz, run %0d", law_names[law], ends[index], repeat_index);
                    start_run(law, band, target, repeat_index % 2 != 0);
                    group_runs[RANGE_ENDS]++;
                    expect_lock(RANGE_ENDS, label, law, band, target);
                end
    endtask

    // After a change of RANGE, TARGET or EN the search starts again from
    // the first code and locks to the new setting
    task automatic restarted(input string label, input int band, input int target);
        bit met;
        `WITHIN(RESPONSE_CYCLES, LOCKED === 1'b0, met)
        if (!met)
            fail(CHANGES, {label, ": LOCKED still high"});
        `WITHIN(RESPONSE_CYCLES + 4, CODE === 11'(START_CODE), met)
        if (!met)
            fail(CHANGES, {label, ": search not restarted"});
        expect_lock(CHANGES, label, 0, band, target);
    endtask

    task automatic changes();
        int first_target;
        int second_target;
        int cycles;
        int outcome;
        bit met;
        first_target  = count_target(5.0);
        second_target = count_target(6.5);

        // TARGET during and after a search
        start_run(0, 0, first_target, 1'b1);
        repeat (SEARCHING) @(posedge CLK);
        TARGET = 12'(second_target);
        restarted("TARGET during search", 0, second_target);
        TARGET = 12'(first_target);
        restarted("TARGET after lock", 0, first_target);

        // bits of TARGET arriving one cycle apart
        @(negedge CLK);
        TARGET = 12'(second_target) | 12'(first_target);
        @(negedge CLK);
        TARGET = 12'(second_target);
        restarted("TARGET with skewed bits", 0, second_target);

        // RANGE during and after a search
        start_run(0, 0, count_target(7.2), 1'b0);
        repeat (SEARCHING) @(posedge CLK);
        RANGE = 1'b1;
        restarted("RANGE during search", 1, count_target(7.2));
        RANGE = 1'b0;
        restarted("RANGE after lock", 0, count_target(7.2));

        // EN during and after a search
        for (int after_lock = 0; after_lock < 2; after_lock++) begin
            start_run(0, 1, count_target(10.0), 1'b1);
            if (after_lock != 0)
                wait_end(cycles, outcome);
            else
                repeat (SEARCHING) @(posedge CLK);
            EN = 1'b0;
            `WITHIN(RESPONSE_CYCLES, DAC_EN === 1'b0, met)
            if (!met || OSC_EN !== 1'b0 || LOCKED !== 1'b0 || FAULT !== 1'b0)
                fail(CHANGES, $sformatf("EN low, run %0d: DAC_EN %b OSC_EN %b LOCKED %b FAULT %b",
                                        after_lock, DAC_EN, OSC_EN, LOCKED, FAULT));
            repeat (1000) @(posedge CLK);
            if (DAC_EN !== 1'b0 || OSC_EN !== 1'b0 || LOCKED !== 1'b0 || FAULT !== 1'b0)
                fail(CHANGES, $sformatf("EN held low, run %0d: outputs moved", after_lock));
            EN = 1'b1;
            expect_lock(CHANGES, $sformatf("EN back, run %0d", after_lock), 0, 1, count_target(10.0));
        end
        group_runs[CHANGES] += 8;
    endtask

    // PD freezes the code and the search, holds LOCKED, DAC_EN and OSC_EN
    // low and never raises FAULT
    task automatic pd_pulse(input string label, input int hold_cycles, output bit locked_back);
        int code;
        int changes_before;
        int faults_before;
        int osc_before;
        bit met;
        code           = int'(CODE);
        changes_before = code_changes;
        faults_before  = fault_rises;
        PD = 1'b1;
        `WITHIN(RESPONSE_CYCLES, DAC_EN === 1'b0, met)
        if (!met || OSC_EN !== 1'b0 || LOCKED !== 1'b0)
            fail(POWER_DOWN, $sformatf("%s: DAC_EN %b OSC_EN %b LOCKED %b in PD", label,
                                       DAC_EN, OSC_EN, LOCKED));
        osc_before = osc_rises;
        repeat (hold_cycles) @(posedge CLK);
        if (DAC_EN !== 1'b0 || OSC_EN !== 1'b0 || LOCKED !== 1'b0 || osc_rises != osc_before)
            fail(POWER_DOWN, {label, ": outputs moved in PD"});
        if (int'(CODE) != code || code_changes != changes_before)
            fail(POWER_DOWN, $sformatf("%s: code %0d moved to %0d in PD", label, code, CODE));
        if (fault_rises != faults_before || FAULT !== 1'b0)
            fail(POWER_DOWN, {label, ": FAULT in PD"});
        PD = 1'b0;
        `WITHIN(RESPONSE_CYCLES, DAC_EN === 1'b1, met)
        if (!met)
            fail(POWER_DOWN, {label, ": DAC_EN not back"});
        `WITHIN(RESPONSE_CYCLES, LOCKED === 1'b1, locked_back)
    endtask

    task automatic power_down();
        int at [5] = '{100, 1200, 2200, 2600, 3400};
        int target;
        int faults_before;
        int osc_before;
        int code;
        bit locked_back;
        bit met;
        target = count_target(6.0);

        // before a search
        law_now = 0;
        master_dead = 1'b0;
        amp_present = 1'b1;
        RANGE  = 1'b0;
        TARGET = 12'(target);
        EN     = 1'b1;
        PD     = 1'b1;
        RSTN   = 1'b0;
        repeat (2) @(negedge CLK);
        RSTN = 1'b1;
        repeat (3000) @(posedge CLK);
        if (DAC_EN !== 1'b0 || OSC_EN !== 1'b0 || LOCKED !== 1'b0 || FAULT !== 1'b0)
            fail(POWER_DOWN, "PD from reset: outputs not off");
        PD = 1'b0;
        expect_lock(POWER_DOWN, "PD from reset", 0, 0, target);

        // during a search, in the start-up, the short windows and the first
        // full window
        for (int index = 0; index < 5; index++) begin
            faults_before = fault_rises;
            start_run(0, 0, target, index % 2 != 0);
            repeat (at[index]) @(posedge CLK);
            if (OSC_EN !== 1'b1)
                fail(POWER_DOWN, $sformatf("PD at cycle %0d: no search in progress", at[index]));
            pd_pulse($sformatf("PD at cycle %0d", at[index]), 2000, locked_back);
            if (locked_back)
                fail(POWER_DOWN, $sformatf("PD at cycle %0d: LOCKED without a search", at[index]));
            expect_lock(POWER_DOWN, $sformatf("PD at cycle %0d", at[index]), 0, 0, target);
            if (fault_rises != faults_before)
                fail(POWER_DOWN, $sformatf("PD at cycle %0d: FAULT", at[index]));
        end

        // while a count is read, after its window has closed
        faults_before = fault_rises;
        start_run(0, 0, target, 1'b0);
        repeat (SEARCHING) @(posedge CLK);
        wait (dut.state == dut.READ);
        pd_pulse("PD in a read", 2000, locked_back);
        expect_lock(POWER_DOWN, "PD in a read", 0, 0, target);
        if (locked_back || fault_rises != faults_before)
            fail(POWER_DOWN, "PD in a read: LOCKED without a search, or FAULT");

        // after lock, long and one cycle
        for (int hold = 0; hold < 2; hold++) begin
            start_run(0, 1, count_target(12.0), 1'b1);
            expect_lock(POWER_DOWN, "before PD", 0, 1, count_target(12.0));
            code = int'(CODE);
            osc_before = osc_rises;
            faults_before = fault_rises;
            if (hold == 0) begin
                pd_pulse("PD after lock", 3000, locked_back);
                if (!locked_back)
                    fail(POWER_DOWN, "PD after lock: LOCKED not back");
            end else begin
                @(negedge CLK);
                PD = 1'b1;
                @(negedge CLK);
                PD = 1'b0;
                `WITHIN(RESPONSE_CYCLES, LOCKED === 1'b1, met)
                if (!met)
                    fail(POWER_DOWN, "one-cycle PD: LOCKED not back");
            end
            repeat (3000) @(posedge CLK);
            if (osc_rises != osc_before || int'(CODE) != code || LOCKED !== 1'b1)
                fail(POWER_DOWN, $sformatf("PD after lock, run %0d: new search or code moved", hold));
            if (fault_rises != faults_before)
                fail(POWER_DOWN, $sformatf("PD after lock, run %0d: FAULT", hold));
        end

        // a new TARGET during PD starts a search once PD falls
        PD = 1'b1;
        repeat (100) @(posedge CLK);
        TARGET = 12'(count_target(9.0));
        repeat (100) @(posedge CLK);
        if (OSC_EN !== 1'b0 || DAC_EN !== 1'b0)
            fail(POWER_DOWN, "TARGET in PD: search started in PD");
        PD = 1'b0;
        expect_lock(POWER_DOWN, "TARGET in PD", 0, 1, count_target(9.0));
        group_runs[POWER_DOWN] += 11;
    endtask

    // Targets beyond the reach each way end in FAULT at an end code
    task automatic unreachable();
        int    target;
        int    cycles;
        int    outcome;
        int    locks_before;
        string label;
        for (int law = 0; law < LAWS; law++)
            for (int band = 0; band < 2; band++)
                for (int high = 0; high < 2; high++) begin
                    target = (high != 0) ? $rtoi(true_count(law, band, TOP_CODE)) + 20
                                  : $rtoi(true_count(law, band, 0)) - 20;
                    label  = $sformatf("%s range %0d target %0d", law_names[law], band, target);
                    locks_before = locked_rises;
                    start_run(law, band, target, high != 0);
                    wait_end(cycles, outcome);
                    group_runs[UNREACHABLE]++;
                    if (outcome != FAULTED || locked_rises != locks_before)
                        fail(UNREACHABLE, $sformatf("%s: %s", label, outcome_name(outcome)));
                    else if (int'(CODE) != ((high != 0) ? TOP_CODE : 0) || OSC_EN !== 1'b0)
                        fail(UNREACHABLE, $sformatf("%s: FAULT at code %0d, OSC_EN %b",
                                                    label, CODE, OSC_EN));
                end
    endtask

    // A master that never starts or stops part way must give FAULT, never a
    // full-scale code and never LOCKED
    task automatic mclk_stop();
        int at [4] = '{0, 1200, 2600, 3400};
        int cycles;
        int outcome;
        int locks_before;
        int tops_before;
        string label;
        for (int index = 0; index < 4; index++)
            for (int band = 0; band < 2; band++) begin
                label = $sformatf("master stopped at cycle %0d, range %0d", at[index], band);
                locks_before = locked_rises;
                tops_before  = top_codes;
                start_run(0, band, count_target((band != 0) ? 12.0 : 5.0), index % 2 != 0);
                if (at[index] > 0) begin
                    repeat (at[index]) @(posedge CLK);
                    if (OSC_EN !== 1'b1)
                        fail(MCLK_STOP, {label, ": no search in progress"});
                end
                master_dead = 1'b1;
                wait_end(cycles, outcome);
                group_runs[MCLK_STOP]++;
                if (outcome != FAULTED || locked_rises != locks_before || top_codes != tops_before)
                    fail(MCLK_STOP, $sformatf("%s: %s, code %0d", label, outcome_name(outcome), CODE));
                else if (cycles > 2 * FULL_CYCLES + 1000)
                    fail(MCLK_STOP, $sformatf("%s: FAULT after %0d cycles", label, cycles));
                repeat (4) @(posedge CLK);
                if (OSC_EN !== 1'b0)
                    fail(MCLK_STOP, {label, ": master left on"});
            end
        master_dead = 1'b0;
    endtask

    // CLK stopped while the master runs: the master is turned off and FAULT
    // raised within a bounded number of MCLK cycles, and both hold once CLK
    // is back until a new TARGET
    task automatic clk_stop();
        int      at [3] = '{400, 1500, 3000};
        int      edges;
        realtime stopped;
        bit      met;
        string   label;
        for (int index = 0; index < 3; index++)
            for (int band = 0; band < 2; band++) begin
                label = $sformatf("CLK stopped at cycle %0d, range %0d", at[index], band);
                start_run(0, band, (band != 0) ? count_target(19.0) : count_target(3.0), 1'b1);
                repeat (at[index]) @(posedge CLK);
                if (OSC_EN !== 1'b1) begin
                    fail(CLK_STOP, {label, ": master not running"});
                    continue;
                end
                wait (MCLK === 1'b1);
                #(random_fraction() * PERIOD_NS);
                clk_run = 1'b0;
                stopped = $realtime;
                edges   = 0;
                fork
                    wait (OSC_EN === 1'b0);
                    #(CLK_STOP_NS);
                    forever @(posedge MCLK) edges++;
                join_any
                disable fork;
                group_runs[CLK_STOP]++;
                if (edges > clk_stop_most)
                    clk_stop_most = edges;
                if (OSC_EN !== 1'b0 || FAULT !== 1'b1 || edges > WATCHDOG_LIMIT)
                    fail(CLK_STOP, $sformatf("%s: OSC_EN %b FAULT %b after %0d MCLK cycles",
                                             label, OSC_EN, FAULT, edges));
                #(CLK_STOP_NS - ($realtime - stopped));
                if (OSC_EN !== 1'b0 || FAULT !== 1'b1)
                    fail(CLK_STOP, {label, ": master back or FAULT gone"});
                clk_run = 1'b1;
                repeat (1000) @(posedge CLK);
                if (OSC_EN !== 1'b0 || FAULT !== 1'b1 || LOCKED !== 1'b0)
                    fail(CLK_STOP, {label, ": FAULT not held once CLK was back"});
                TARGET = 12'((band != 0) ? count_target(13.0) : count_target(5.0));
                `WITHIN(RESPONSE_CYCLES, FAULT === 1'b0, met)
                if (!met)
                    fail(CLK_STOP, {label, ": FAULT not cleared by a new TARGET"});
                expect_lock(CLK_STOP, {label, ", new TARGET"}, 0, band, int'(TARGET));
            end

        // a locked loop has its master off, and CLK may stop
        start_run(0, 0, count_target(5.5), 1'b1);
        expect_lock(CLK_STOP, "before CLK stop in lock", 0, 0, count_target(5.5));
        clk_run = 1'b0;
        #(CLK_STOP_NS);
        clk_run = 1'b1;
        repeat (100) @(posedge CLK);
        if (FAULT !== 1'b0 || LOCKED !== 1'b1)
            fail(CLK_STOP, "CLK stopped in lock: FAULT or lock lost");
        group_runs[CLK_STOP]++;
    endtask

    // A search that ends outside its lock window searches once more from
    // where it ended, then raises FAULT, all within the calibration limit.
    // The short-window decisions are put off by a growing number of codes,
    // the last far beyond what the full-window search can reach.
    task automatic retries();
        int    offsets [14] = '{64, 72, 80, 88, 96, 104, 112, 120, 128, 136, 144, 152, 160, 400};
        int    target;
        int    best;
        int    cycles;
        int    outcome;
        int    retried_locks;
        int    retried_faults;
        bit    outside;
        string label;
        target = count_target(6.0);
        best   = nearest_code(0, 0, target);
        retried_locks  = 0;
        retried_faults = 0;
        foreach (offsets[index]) begin
            label = $sformatf("short decisions %0d codes low", offsets[index]);
            coarse_ratio = true_count(0, 0, best) / true_count(0, 0, best - offsets[index]);
            start_run(0, 0, target, 1'b0);
            wait_end(cycles, outcome);
            group_runs[RETRY]++;
            if (outcome == HUNG) begin
                fail(RETRY, $sformatf("%s: no end in %0d cycles", label, HUNG_CYCLES));
                continue;
            end
            if (cycles > CALIBRATION_LIMIT)
                fail(RETRY, $sformatf("%s: %0d cycles", label, cycles));
            if (outcome == LOCK) begin
                judge_lock(RETRY, label, 0, 0, target, outside);
                if (dut.retried)
                    retried_locks++;
            end else if (dut.retried) begin
                retried_faults++;
            end else begin
                fail(RETRY, {label, ": FAULT without a second search"});
            end
        end
        coarse_ratio = 1.0;
        $display("retry: %0d second searches locked, %0d raised FAULT", retried_locks, retried_faults);
        if (retried_locks == 0 || retried_faults == 0)
            fail(RETRY, $sformatf("%0d second searches locked and %0d raised FAULT, both must occur",
                                  retried_locks, retried_faults));
    endtask

    // ========================================================================
    // Run
    // ========================================================================

    // +group= picks the sweep at one law or the other cases, so each part
    // runs as its own bench; without it every part runs
    initial begin
        string law_folder;
        string group;
        bit    sweeps [LAWS];
        bit    cases;
        int    total_fails;
        int    total_runs;
        if (!$value$plusargs("laws=%s", law_folder))
            law_folder = "tb/laws";
        if (!$value$plusargs("group=%s", group))
            group = "all";
        if (group != "all" && group != "sweep_tt" && group != "sweep_ss_hot" && group != "cases")
            $fatal(1, "unknown group '%s'", group);
        sweeps[0] = group == "all" || group == "sweep_tt";
        sweeps[1] = group == "all" || group == "sweep_ss_hot";
        cases     = group == "all" || group == "cases";
        for (int law = 0; law < LAWS; law++)
            read_law(law, {law_folder, "/", law_names[law], ".law"});

        for (int law = 0; law < LAWS; law++)
            if (sweeps[law])
                sweep(law);
        if (cases) begin
            range_ends();
            changes();
            power_down();
            unreachable();
            mclk_stop();
            clk_stop();
            retries();
        end

        // counted with the first group that ran
        if (dac_errors != 0)
            fail(sweeps[0] ? SWEEP_TT : sweeps[1] ? SWEEP_SS_HOT : CHANGES,
                 $sformatf("%0d DAC_T values were not a thermometer", dac_errors));

        total_fails = 0;
        total_runs  = 0;
        for (int law = 0; law < LAWS; law++)
            if (sweeps[law]) begin
                $display("sweep_%s_fault = %0d", law_names[law], sweep_faults[law]);
                $display("sweep_%s_outside = %0d", law_names[law], sweep_outside[law]);
            end
        for (int group_index = 0; group_index < GROUPS; group_index++)
            if (group_index < LAWS ? sweeps[group_index] : cases) begin
                $display("%s_runs = %0d", group_names[group_index], group_runs[group_index]);
                $display("%s_fail = %0d", group_names[group_index], group_fails[group_index]);
                total_fails += group_fails[group_index];
                total_runs  += group_runs[group_index];
            end
        if (sweeps[0] || sweeps[1])
            $display("calibration_mean_cycles = %0d",
                     int'(sweep_cycles / (group_runs[SWEEP_TT] + group_runs[SWEEP_SS_HOT])));
        if (cases)
            $display("clk_stop_max_mclk = %0d", clk_stop_most);
        $display("calibration_max_cycles = %0d", longest);
        $display("total_runs = %0d", total_runs);
        $display("total_fail = %0d", total_fails);
        $finish;
    end

endmodule
