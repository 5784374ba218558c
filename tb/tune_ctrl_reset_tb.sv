// ----------------------------------------------------------------------------
// tune_ctrl_reset_tb.sv   unknown outputs of the tuning logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tune_ctrl_reset_tb;

    // ========================================================================
    // Bench values
    // ========================================================================

    localparam real PERIOD_NS  = 1000.0 / 16.368;
    localparam real SAMPLE_NS  = 7.0;
    localparam int  START_CODE = 1024;

    // The master runs at 1.5 MHz plus 10 kHz a code, so a full-window
    // target of 813 locks near code 500
    localparam real MASTER_MHZ      = 1.5;
    localparam real MASTER_CODE_MHZ = 0.01;
    localparam int  LOCK_TARGET     = 813;

    // ========================================================================
    // Logic under test
    // ========================================================================

    logic        CLK    = 1'b0;
    logic        RSTN   = 1'b1;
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

    bit clk_run = 1'b0;

    always begin
        #(PERIOD_NS / 2.0);
        if (clk_run)
            CLK = ~CLK;
    end

    // master whose frequency follows the code
    initial begin
        forever begin
            MCLK = 1'b0;
            wait (OSC_EN === 1'b1);
            #1000.0;
            while (OSC_EN === 1'b1) begin
                MCLK = ~MCLK;
                #(500.0 / (MASTER_MHZ + MASTER_CODE_MHZ * CODE));
            end
        end
    end

    // ========================================================================
    // Sampling
    // ========================================================================

    bit checking  = 1'b0;
    int samples   = 0;
    int unknown   = 0;
    int wrong     = 0;

    wire [36:0] outputs = {CODE, DAC_T, DAC_B, DAC_EN, OSC_EN, LOCKED, FAULT};

    task automatic sample();
        if (!checking)
            return;
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 10)
                $display("FAIL unknown output at %.1f ns: CODE %b DAC_T %b DAC_B %b DAC_EN %b OSC_EN %b LOCKED %b FAULT %b",
                         $realtime, CODE, DAC_T, DAC_B, DAC_EN, OSC_EN, LOCKED, FAULT);
        end

        // reset values while RSTN is low
        if (RSTN === 1'b0 && (CODE !== 11'(START_CODE) || DAC_EN !== 1'b0 || OSC_EN !== 1'b0
                              || LOCKED !== 1'b0 || FAULT !== 1'b0)) begin
            wrong++;
            if (wrong <= 10)
                $display("FAIL in reset at %.1f ns: CODE %0d DAC_EN %b OSC_EN %b LOCKED %b FAULT %b",
                         $realtime, CODE, DAC_EN, OSC_EN, LOCKED, FAULT);
        end
    endtask

    always @(outputs or CLK or RSTN) begin
        #0.001;
        sample();
    end

    always begin
        #(SAMPLE_NS);
        sample();
    end

    // ========================================================================
    // Cases
    // ========================================================================

    task automatic assert_reset(input int cycles);
        RSTN     = 1'b0;
        checking = 1'b1;
        repeat (cycles) @(posedge CLK);
    endtask

    initial begin
        // power-up with every input at 0, RSTN falling before the first
        // CLK edge and CLK running before RSTN rises
        #10.0;
        RSTN     = 1'b0;
        checking = 1'b1;
        #10.0;
        clk_run = 1'b1;
        repeat (20) @(posedge CLK);
        RSTN = 1'b1;
        repeat (3000) @(posedge CLK);

        // reset with CLK stopped, then CLK running before RSTN rises
        clk_run = 1'b0;
        #(5.0 * PERIOD_NS);
        RSTN = 1'b0;
        #(5.0 * PERIOD_NS);
        clk_run = 1'b1;
        repeat (10) @(posedge CLK);
        RSTN = 1'b1;
        repeat (100) @(posedge CLK);

        // a search with TARGET at 0, which ends in FAULT at code 0, reset
        // part way through a window and again in FAULT
        EN = 1'b1;
        repeat (3000) @(posedge CLK);
        #(0.37 * PERIOD_NS);
        assert_reset(5);
        RSTN = 1'b1;
        repeat (40000) @(posedge CLK);
        if (FAULT !== 1'b1)
            $display("FAIL no FAULT for TARGET 0");
        assert_reset(3);
        RSTN = 1'b1;

        // a search that locks, reset in lock and in power-down
        TARGET = 12'(LOCK_TARGET);
        repeat (40000) @(posedge CLK);
        if (LOCKED !== 1'b1)
            $display("FAIL no lock for TARGET %0d", LOCK_TARGET);
        assert_reset(3);
        RSTN = 1'b1;
        repeat (2000) @(posedge CLK);
        PD = 1'b1;
        repeat (100) @(posedge CLK);
        assert_reset(3);
        RSTN = 1'b1;
        repeat (100) @(posedge CLK);
        PD = 1'b0;

        // a reset pulse shorter than a CLK cycle, while the master runs
        repeat (2500) @(posedge CLK);
        #(0.2 * PERIOD_NS);
        RSTN = 1'b0;
        #(0.3 * PERIOD_NS);
        RSTN = 1'b1;
        repeat (3000) @(posedge CLK);

        // inputs back at 0
        {EN, RANGE, PD, TARGET} = '0;
        repeat (1000) @(posedge CLK);

        $display("reset_samples = %0d", samples);
        $display("reset_wrong = %0d", wrong);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
