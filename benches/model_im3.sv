// ----------------------------------------------------------------------------
// model_im3.sv   two-tone record of the model at one setting
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus passes no string parameter down to an instance, so the
// characterisation file comes in as a macro
`ifndef MODEL_TABLE
`define MODEL_TABLE "derivedladder.char"
`endif

module model_im3 #(
    parameter real STEP_NS = 0.02
);

    localparam real PI = 3.14159265358979323846;

    real  inp, inn, outp, outn, itune, iref, vcm, vdd;
    logic range_select;
    real  tone_low, tone_high, amplitude;
    real  settle_ns, record_ns, sample_ns;
    real  common;
    real  difference;
    real  angle;
    int   range_bit;
    int   settle_steps, sample_steps, samples, written, total_steps;
    int   file;
    string path;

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
        .VDD   (vdd),
        .VSS   (0.0)
    );

    // whole number of model steps in a duration, or zero if it is not one
    function automatic int whole_steps(input real duration_ns);
        int count;
        count = $rtoi(duration_ns / STEP_NS + 0.5);
        if (count < 1 || (count * STEP_NS - duration_ns) > 1.0e-6 * STEP_NS
                || (duration_ns - count * STEP_NS) > 1.0e-6 * STEP_NS)
            return 0;
        return count;
    endfunction

    initial begin
        if (!$value$plusargs("itune=%g", itune) || !$value$plusargs("range=%d", range_bit)
                || !$value$plusargs("vdd=%g", vdd) || !$value$plusargs("tone_low=%g", tone_low)
                || !$value$plusargs("tone_high=%g", tone_high)
                || !$value$plusargs("amplitude=%g", amplitude)
                || !$value$plusargs("settle_ns=%g", settle_ns)
                || !$value$plusargs("record_ns=%g", record_ns)
                || !$value$plusargs("sample_ns=%g", sample_ns) || !$value$plusargs("out=%s", path))
            $fatal(1, "model_im3: needs +itune +range +vdd +tone_low +tone_high +amplitude %s",
                   "+settle_ns +record_ns +sample_ns +out");
        if (range_bit != 0 && range_bit != 1)
            $fatal(1, "model_im3: +range must be 0 or 1");
        settle_steps = whole_steps(settle_ns);
        sample_steps = whole_steps(sample_ns);
        if (settle_steps == 0 || sample_steps == 0)
            $fatal(1, "model_im3: settle_ns and sample_ns must be whole model steps of %g ns", STEP_NS);
        samples = $rtoi(record_ns / sample_ns + 0.5);
        if (samples < 16 || samples * sample_ns - record_ns > 1.0e-6 * sample_ns
                || record_ns - samples * sample_ns > 1.0e-6 * sample_ns)
            $fatal(1, "model_im3: record_ns must be at least 16 whole samples");
        total_steps = settle_steps + samples * sample_steps;

        range_select = range_bit[0];
        iref   = 10.0e-6;
        common = 0.6 * vdd;
        inp    = common;
        inn    = common;

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_im3: cannot write %s", path);
        $fwrite(file, "time vout\n");

        // Inputs move and outputs are read half a model step away from the
        // model's own updates, so neither races them. Each input value is
        // the tones at the model step that will read it.
        #(STEP_NS / 2.0);
        written = 0;
        for (int k = 1; k <= total_steps; k++) begin
            angle = 2.0 * PI * k * STEP_NS * 1.0e-9;
            difference = amplitude * ($sin(angle * tone_low) + $sin(angle * tone_high));
            inp = common + difference / 2.0;
            inn = common - difference / 2.0;
            #(STEP_NS);
            if (k > settle_steps && (k - settle_steps - 1) % sample_steps == 0) begin
                difference = outp - outn;
                if (difference != difference || difference > 1.0e6 || difference < -1.0e6
                        || vcm != vcm)
                    $fatal(1, "model_im3: output is not finite at %g ns", $realtime);
                $fwrite(file, "%.12e %.12e\n", written * sample_ns * 1.0e-9, difference);
                written++;
            end
        end
        $fclose(file);
        if (written != samples)
            $fatal(1, "model_im3: wrote %0d samples, expected %0d", written, samples);
        $finish;
    end

endmodule
