// ============================================================================
// ge_watchdog.sv: reference-loss detector in the pclk domain
// ============================================================================
`timescale 1ns / 1ps

// clk_ref comes through the DTC, whose latches load only on its own strobe:
// a code and trim that leave no edge would stop the clock for good. With no
// clk_ref edge for TIMEOUT_CYCLES pclk cycles, starved holds the DTC in
// reset (code 64, safe trim) and the clk_ref domain in reset until edges
// come back.
module ge_watchdog #(
    parameter int TIMEOUT_CYCLES = 100
) (
    input  logic pclk,
    input  logic prst_n,
    input  logic armed,
    input  logic ref_toggle,
    output logic starved
);

    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic [7:0] idle_cycles;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            idle_cycles <= '0;
            starved     <= 1'b0;
        end else begin
            toggle_meta <= ref_toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            if (!armed || toggle_sync != toggle_last) begin
                idle_cycles <= '0;
                starved     <= 1'b0;
            end else if (idle_cycles == 8'(TIMEOUT_CYCLES - 1)) begin
                starved <= 1'b1;
            end else begin
                idle_cycles <= idle_cycles + 8'd1;
            end
        end
    end

endmodule
