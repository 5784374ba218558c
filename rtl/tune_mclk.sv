// ----------------------------------------------------------------------------
// tune_mclk.sv   master-cycle counter and CLK watchdog on MCLK
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// COUNT holds the number of MCLK rising edges that saw GATE high. It only
// changes while the synchronised gate is high and READY is high only while
// that gate is low, so the CLK domain may sample COUNT once it has seen
// READY rise.
//
// ALIVE is a slow toggle from the CLK domain. TRIP rises after WATCHDOG MCLK
// cycles without a change of it and holds until RSTN, because it turns the
// master, and so MCLK, off.
module tune_mclk #(
    parameter int WATCHDOG = 128
) (
    input  logic        MCLK,
    input  logic        RSTN,
    input  logic        GATE,
    input  logic        ALIVE,
    output logic        READY,
    output logic [11:0] COUNT,
    output logic        TRIP
);

    localparam int QUIET = $clog2(WATCHDOG + 1);

    logic             gate_sync;
    logic             gate_last;
    logic             alive_sync;
    logic             alive_last;
    logic [QUIET-1:0] quiet;

    tune_sync #(.WIDTH(2)) synchroniser (
        .CLK  (MCLK),
        .RSTN (RSTN),
        .D    ({GATE, ALIVE}),
        .Q    ({gate_sync, alive_sync})
    );

    always_ff @(posedge MCLK or negedge RSTN) begin
        if (!RSTN) begin
            gate_last  <= 1'b0;
            READY      <= 1'b0;
            COUNT      <= '0;
            alive_last <= 1'b0;
            quiet      <= '0;
            TRIP       <= 1'b0;
        end else begin
            // counter, held at full scale
            case ({gate_sync, gate_last})
                2'b10: begin
                    gate_last <= 1'b1;
                    READY     <= 1'b0;
                    COUNT     <= 12'd1;
                end
                2'b11: begin
                    if (COUNT != 12'hfff)
                        COUNT <= COUNT + 12'd1;
                end
                2'b01: begin
                    gate_last <= 1'b0;
                    READY     <= 1'b1;
                end
                default: ;
            endcase

            // watchdog
            if (alive_sync != alive_last) begin
                alive_last <= alive_sync;
                quiet      <= '0;
            end else if (quiet != QUIET'(WATCHDOG)) begin
                quiet <= quiet + 1'b1;
            end else begin
                TRIP <= 1'b1;
            end
        end
    end

endmodule
