// ----------------------------------------------------------------------------
// loop_wrap.sv   tune_ctrl on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps a vector's most significant bit to the first node of its
// list. The DAC lines and the enables leave inverted, because each one is
// restored by one kit inverter on its way into the analog blocks. The
// output vector stays within 32 bits. With CODE in it as well (37 bits),
// Icarus held ngspice at 1 ps steps and Verilator's library read three of
// the upper thermometer lines as 0, so the bench reads the code from the
// DAC lines instead.
//
// When ngspice cuts back a step in which an input crossed its threshold,
// d_cosim hands Icarus the crossing, the old level and the crossing again,
// 0.3 to 2 ns apart: on the bench, 28 doubled CLK edges in 23 us cut a
// 256-cycle count window short (191 counts against 202 MCLK edges in the
// analog waveform). Icarus cannot go back, so the wrapper takes a level
// only once it has held for HOLD_OFF after the last change it took; the
// clocks' half periods are at least 25 ns.
module loop_wrap #(
    parameter int TARGET       = 460,
    parameter int RANGE        = 0,
    parameter int SHORT_LOG2   = 8,
    parameter int FULL_LOG2    = 8,
    parameter int START_CODE   = 1024,
    parameter int START_STEP   = 1,
    parameter int FINE_STEP    = 32,
    parameter int RETRY_STEP   = 16
) (
    input  wire [3:0]  in_bus,
    output wire [25:0] out_bus
);

    logic        clk, rstn, mclk, amp_ok;
    logic [10:0] code;
    logic [14:0] dac_t;
    logic [6:0]  dac_b;
    logic        dac_en, osc_en, locked, fault;

    localparam realtime HOLD_OFF = 10.0;
    realtime taken [4];
    logic [3:0] level = 4'b0000;

    initial foreach (taken[i]) taken[i] = -1.0e9;

    for (genvar i = 0; i < 4; i++) begin : deglitch
        always @(in_bus[i]) begin
            if (in_bus[i] !== level[i] && $realtime - taken[i] >= HOLD_OFF) begin
                level[i] = in_bus[i];
                taken[i] = $realtime;
            end
        end
    end

    assign {clk, rstn, mclk, amp_ok} = level;

    tune_ctrl #(
        .SHORT_LOG2 (SHORT_LOG2),
        .FULL_LOG2  (FULL_LOG2),
        .START_CODE (START_CODE),
        .START_STEP (START_STEP),
        .FINE_STEP  (FINE_STEP),
        .RETRY_STEP (RETRY_STEP)
    ) ctrl (
        .CLK    (clk),
        .RSTN   (rstn),
        .EN     (1'b1),
        .RANGE  (RANGE[0]),
        .PD     (1'b0),
        .TARGET (12'(TARGET)),
        .MCLK   (mclk),
        .AMP_OK (amp_ok),
        .CODE   (code),
        .DAC_T  (dac_t),
        .DAC_B  (dac_b),
        .DAC_EN (dac_en),
        .OSC_EN (osc_en),
        .LOCKED (locked),
        .FAULT  (fault)
    );

    assign out_bus = {~dac_t, ~dac_b, ~dac_en, ~osc_en, locked, fault};

endmodule
