// ----------------------------------------------------------------------------
// model_step.sv   step response of the model at one setting
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus passes no string parameter down to an instance, so the
// characterisation file comes in as a macro
`ifndef MODEL_TABLE
`define MODEL_TABLE "derivedladder.char"
`endif

module model_step #(
    parameter real STEP_NS = 0.02
);

    // 10 mV differential step, small enough that the cubic term is below
    // 1e-5 of the response
    localparam real AMPLITUDE = 0.01;
    localparam real START_NS  = 100.0;

    real  inp, inn, outp, outn, itune, iref, vcm, vdd;
    logic range_select;
    real  record_ns;
    real  sample_ns;
    real  common;
    real  difference;
    int   range_bit;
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

    initial begin
        if (!$value$plusargs("itune=%g", itune) || !$value$plusargs("range=%d", range_bit)
                || !$value$plusargs("vdd=%g", vdd) || !$value$plusargs("record_ns=%g", record_ns)
                || !$value$plusargs("sample_ns=%g", sample_ns) || !$value$plusargs("out=%s", path))
            $fatal(1, "model_step: needs +itune +range +vdd +record_ns +sample_ns +out");
        if (range_bit != 0 && range_bit != 1)
            $fatal(1, "model_step: +range must be 0 or 1");
        range_select = range_bit[0];
        iref   = 10.0e-6;
        common = 0.6 * vdd;
        inp    = common;
        inn    = common;

        // Inputs move and outputs are read half a model step away from the
        // model's own updates, so neither races them.
        #(START_NS + STEP_NS / 2.0);
        inp = common + AMPLITUDE / 2.0;
        inn = common - AMPLITUDE / 2.0;

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_step: cannot write %s", path);
        $fwrite(file, "time vout\n");
        $fwrite(file, "0 0\n");
        for (real time_ns = sample_ns; time_ns <= record_ns; time_ns += sample_ns) begin
            #(sample_ns);
            difference = (outp - outn) / AMPLITUDE;
            if (difference != difference || difference > 1.0e6 || difference < -1.0e6 || vcm != vcm)
                $fatal(1, "model_step: output is not finite at %g ns", time_ns);
            $fwrite(file, "%.6e %.12e\n", time_ns * 1.0e-9, difference);
        end
        $fclose(file);
        $finish;
    end

endmodule
