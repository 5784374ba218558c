// ----------------------------------------------------------------------------
// derivedladder_tb.sv   self-checking bench of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus passes no string parameter down to an instance, so the
// characterisation file comes in as a macro
`ifndef MODEL_TABLE
`define MODEL_TABLE "derivedladder.char"
`endif

module derivedladder_tb;

    // ========================================================================
    // Bench values
    // ========================================================================

    localparam real STEP_NS           = 0.02;
    localparam real VDD               = 1.8;
    localparam real IREF              = 10.0e-6;
    localparam real PI                = 3.14159265358979323846;

    // Tones are 1 mV peak differential. At 10 mV the cubic term of the
    // cells moved the gain at the cut-off by 0.03 dB with the hand
    // characterisation (a3 = 1 per V^2), a sixth of the tolerance.
    localparam real AMPLITUDE         = 0.001;

    // Passband and cut-off tones share one window, ten cycles at the
    // cut-off and one at a tenth of it. Settling for 8 cut-off periods gave
    // the same gains as 24 to within 0.001 dB, and 12 are used.
    localparam int  EDGE_CYCLES       = 10;
    localparam int  LOW_DIVIDER       = 10;
    localparam real SETTLE_PERIODS    = 12.0;
    localparam real REJECT_HZ         = 40.0e6;
    localparam int  REJECT_CYCLES     = 20;

    // limits
    localparam real PASS_DB           = 1.0;
    localparam real EDGE_DB           = -3.0;
    localparam real EDGE_TOLERANCE_DB = 0.2;
    localparam real REJECT_MIN_DB     = 30.0;
    localparam real NO_LIMIT          = 1.0e300;

    // fault cases
    localparam real FAULT_NS          = 500.0;
    localparam int  X_DELAY_STEPS     = 2;

    // ========================================================================
    // Model
    // ========================================================================

    real  inp, inn, outp, outn, itune, iref, vcm;
    logic range_select;

    derivedladder #(
        .STEP_NS          (STEP_NS),
        .CHARACTERISATION (`MODEL_TABLE)
    ) dut (
        .INP   (inp),
        .INN   (inn),
        .OUTP  (outp),
        .OUTN  (outn),
        .ITUNE (itune),
        .IREF  (iref),
        .RANGE (range_select),
        .VCM   (vcm),
        .VDD   (VDD),
        .VSS   (0.0)
    );

    // ========================================================================
    // Checks
    // ========================================================================

    int checks;
    int failures;

    // NaN fails the first test and an infinity the second
    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    task automatic judge(input string setting, input string name, input real frequency,
                         input string quantity, input real value, input real low,
                         input real high);
        bit pass;
        pass = value >= low && value <= high;
        checks++;
        if (!pass)
            failures++;
        if (high >= NO_LIMIT)
            $display("%-8s %-9s %9.4f MHz   %-8s %8.3f dB   limit at least %6.2f dB   %s",
                     setting, name, frequency / 1.0e6, quantity, value, low,
                     pass ? "pass" : "FAIL");
        else
            $display("%-8s %-9s %9.4f MHz   %-8s %8.3f dB   limit %6.2f to %6.2f dB   %s",
                     setting, name, frequency / 1.0e6, quantity, value, low, high,
                     pass ? "pass" : "FAIL");
    endtask

    task automatic judge_flag(input string setting, input string name, input bit pass,
                              input string text);
        checks++;
        if (!pass)
            failures++;
        $display("%-8s %-9s %s   %s", setting, name, text, pass ? "pass" : "FAIL");
    endtask

    // ========================================================================
    // Stimulus and readout
    // ========================================================================

    // The loop runs half a model step away from the model's own updates, so
    // neither races the other. Every output read is checked to be finite.
    real common;

    task automatic drive(input real difference);
        inp = common + difference / 2.0;
        inn = common - difference / 2.0;
    endtask

    task automatic read_outputs(output real difference);
        if (!finite(outp) || !finite(outn) || !finite(vcm))
            $fatal(1, "derivedladder_tb: output not finite at %0.3f ns (OUTP %g, OUTN %g, VCM %g)",
                   $realtime, outp, outn, vcm);
        difference = outp - outn;
    endtask

    // Two tones of AMPLITUDE each, settled and then correlated over a
    // window of whole cycles of both. Returns the gain of each in dB.
    task automatic tones(input real frequency_a, input real frequency_b, input int steps,
                         input int settle_steps, output real gain_a, output real gain_b);
        real omega_a, omega_b, angle_a, angle_b, output_diff;
        real a_re, a_im, b_re, b_im;
        omega_a = 2.0 * PI * frequency_a * STEP_NS * 1.0e-9;
        omega_b = 2.0 * PI * frequency_b * STEP_NS * 1.0e-9;
        a_re = 0.0;
        a_im = 0.0;
        b_re = 0.0;
        b_im = 0.0;

        // settling
        for (int k = 0; k < settle_steps; k++) begin
            angle_a = omega_a * k;
            angle_b = omega_b * k;
            drive(AMPLITUDE * ($sin(angle_a) + $sin(angle_b)));
            #(STEP_NS);
            read_outputs(output_diff);
        end

        // correlation window
        for (int k = settle_steps; k < settle_steps + steps; k++) begin
            angle_a = omega_a * k;
            angle_b = omega_b * k;
            drive(AMPLITUDE * ($sin(angle_a) + $sin(angle_b)));
            #(STEP_NS);
            read_outputs(output_diff);
            a_re += output_diff * $cos(angle_a);
            a_im += output_diff * $sin(angle_a);
            b_re += output_diff * $cos(angle_b);
            b_im += output_diff * $sin(angle_b);
        end
        gain_a = db(2.0 * $sqrt(a_re * a_re + a_im * a_im) / steps / AMPLITUDE);
        gain_b = db(2.0 * $sqrt(b_re * b_re + b_im * b_im) / steps / AMPLITUDE);
    endtask

    // ========================================================================
    // One setting
    // ========================================================================

    task automatic check_setting(input string setting, input logic upper, input real current,
                                 input real cutoff_hz);
        int  steps;
        int  settle_steps;
        real edge_hz;
        real low_hz;
        real reject_hz;
        real low_db, edge_db, reject_db, unused_db;

        range_select = upper;
        itune        = current;

        // The window holds whole model steps, so the tones move by under
        // 1e-4 of their frequency to fit it.
        steps        = $rtoi(EDGE_CYCLES / (cutoff_hz * STEP_NS * 1.0e-9) + 0.5);
        edge_hz      = EDGE_CYCLES / (steps * STEP_NS * 1.0e-9);
        low_hz       = edge_hz / LOW_DIVIDER;
        settle_steps = $rtoi(SETTLE_PERIODS / (cutoff_hz * STEP_NS * 1.0e-9));
        tones(low_hz, edge_hz, steps, settle_steps, low_db, edge_db);
        judge(setting, "passband", low_hz, "gain", low_db, -PASS_DB, PASS_DB);
        judge(setting, "cut-off", edge_hz, "relative", edge_db - low_db,
              EDGE_DB - EDGE_TOLERANCE_DB, EDGE_DB + EDGE_TOLERANCE_DB);

        // The stopband tone runs alone, with an idle second tone at 0 Hz.
        steps     = $rtoi(REJECT_CYCLES / (REJECT_HZ * STEP_NS * 1.0e-9) + 0.5);
        reject_hz = REJECT_CYCLES / (steps * STEP_NS * 1.0e-9);
        tones(reject_hz, 0.0, steps, settle_steps, reject_db, unused_db);
        judge(setting, "reject", reject_hz, "loss", low_db - reject_db, REJECT_MIN_DB, NO_LIMIT);
    endtask

    // ========================================================================
    // Fault cases
    // ========================================================================

    // IREF at zero: the cells lose their bias, and the outputs must stay
    // finite while a tone is applied. A non-finite read stops the run.
    task automatic check_no_reference(input real frequency);
        real output_diff, largest;
        int  steps;
        steps   = $rtoi(FAULT_NS / STEP_NS);
        largest = 0.0;
        iref    = 0.0;
        for (int k = 0; k < steps; k++) begin
            drive(AMPLITUDE * $sin(2.0 * PI * frequency * STEP_NS * 1.0e-9 * k));
            #(STEP_NS);
            read_outputs(output_diff);
            if (output_diff > largest)
                largest = output_diff;
            else if (-output_diff > largest)
                largest = -output_diff;
        end
        judge_flag("iref_0", "finite", 1'b1,
                   $sformatf("outputs finite over %0.0f ns, largest |OUTP - OUTN| %.3g V",
                             FAULT_NS, largest));
        iref = IREF;
    endtask

    // RANGE unknown: the model answers with outputs that are not a number,
    // and recovers once RANGE is known again.
    task automatic check_unknown_range();
        int steps;
        int finite_reads;
        steps        = $rtoi(FAULT_NS / STEP_NS);
        finite_reads = 0;
        drive(0.0);
        range_select = 1'bx;
        repeat (X_DELAY_STEPS) #(STEP_NS);
        for (int k = 0; k < steps; k++) begin
            #(STEP_NS);
            if (finite(outp) || finite(outn))
                finite_reads++;
            if (!finite(vcm))
                $fatal(1, "derivedladder_tb: VCM not finite at %0.3f ns", $realtime);
        end
        judge_flag("range_x", "nan", finite_reads == 0,
                   $sformatf("%0d of %0d reads finite, expected none", finite_reads, steps));

        range_select = 1'b0;
        finite_reads = 0;
        repeat (X_DELAY_STEPS) #(STEP_NS);
        for (int k = 0; k < steps; k++) begin
            #(STEP_NS);
            if (finite(outp) && finite(outn) && finite(vcm))
                finite_reads++;
        end
        judge_flag("range_0", "recovery", finite_reads == steps,
                   $sformatf("%0d of %0d reads finite after RANGE returns to 0",
                             finite_reads, steps));
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    real itune_low, itune_high;
    real fc_lo_min, fc_lo_max, fc_hi_min, fc_hi_max;

    initial begin
        if (!$value$plusargs("itune_lo=%g", itune_low)
                || !$value$plusargs("itune_hi=%g", itune_high)
                || !$value$plusargs("fc_lo_min_mhz=%g", fc_lo_min)
                || !$value$plusargs("fc_lo_max_mhz=%g", fc_lo_max)
                || !$value$plusargs("fc_hi_min_mhz=%g", fc_hi_min)
                || !$value$plusargs("fc_hi_max_mhz=%g", fc_hi_max))
            $fatal(1, "derivedladder_tb: needs +itune_lo +itune_hi +fc_lo_min_mhz +fc_lo_max_mhz %s",
                   "+fc_hi_min_mhz +fc_hi_max_mhz");
        if (!(itune_low > 0.0 && itune_high > itune_low && fc_lo_min > 0.0 && fc_lo_max > 0.0
                && fc_hi_min > 0.0 && fc_hi_max > 0.0))
            $fatal(1, "derivedladder_tb: ITUNE endpoints and cut-offs must be positive and rising");

        common       = 0.6 * VDD;
        iref         = IREF;
        itune        = itune_low;
        range_select = 1'b0;
        checks       = 0;
        failures     = 0;
        drive(0.0);
        #(STEP_NS / 2.0);

        check_setting("lo_min", 1'b0, itune_low,  fc_lo_min * 1.0e6);
        check_setting("lo_max", 1'b0, itune_high, fc_lo_max * 1.0e6);
        check_setting("hi_min", 1'b1, itune_low,  fc_hi_min * 1.0e6);
        check_setting("hi_max", 1'b1, itune_high, fc_hi_max * 1.0e6);
        check_no_reference(fc_hi_max * 1.0e6 / LOW_DIVIDER);
        check_unknown_range();

        if (failures > 0)
            $fatal(1, "derivedladder_tb: %0d of %0d checks failed", failures, checks);
        $display("derivedladder_tb: all %0d checks passed", checks);
        $finish;
    end

endmodule
