// ----------------------------------------------------------------------------
// tune_sync.sv   two-flop synchroniser with asynchronous reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every bit is synchronised on its own. A bus passes through here only when
// its reader waits for it to hold still.
module tune_sync #(
    parameter int WIDTH = 1
) (
    input  logic             CLK,
    input  logic             RSTN,
    input  logic [WIDTH-1:0] D,
    output logic [WIDTH-1:0] Q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            meta <= '0;
            Q    <= '0;
        end else begin
            meta <= D;
            Q    <= meta;
        end
    end

endmodule
