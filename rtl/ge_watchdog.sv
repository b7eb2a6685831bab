// ============================================================================
// ge_watchdog.sv: reference-loss detector, a divided toggle seen from pclk
// ============================================================================
`timescale 1ns / 1ps

// clk_ref comes through the DTC, whose latches load only on its own strobe:
// a code and trim that leave no edge would stop the clock for good. With no
// change of the divided toggle for TIMEOUT_CYCLES pclk cycles, starved holds
// the DTC in reset (code 64, safe trim) and the clk_ref domain in reset
// until edges come back.
//
// The toggle changes every 2^DIVIDE_LOG2 clk_ref edges (32: a half-period of
// 640 ns at 50 MHz). A toggle on every edge (25 MHz) aliased with any pclk
// near 25/k MHz: at 25 MHz from the same crystal each pclk sample saw the
// same level and starved stayed high. pclk now sees each change of a 640 ns
// half-period within one pclk period, at any pclk above about 3 MHz.
//
// The divider sits on its own reset, presetn synchronised into clk_ref, and
// not on the clk_ref domain's reset (which starved holds): it keeps running
// while starved, so the first edges after a loss change the toggle and
// release the domain.
//
// TIMEOUT_CYCLES is a count of pclk cycles, so it is shortest in time at the
// fastest pclk. Between two changes seen in pclk lie at most the half-period
// and one pclk period of sampling, and the two-flop synchroniser and the
// edge flop add no more than two: the count must cover the half-period plus
// three pclk periods at the fastest pclk, 100 MHz: (640 + 30) ns x 100 MHz
// = 67 cycles. 100 cycles leave 1.49 times that (1.0 us at 100 MHz).
// Across the stated pclk range of 10 to 100 MHz (README, ge_regs.sv)
// starved rises TIMEOUT_CYCLES + 2 to 3 pclk periods after the toggle's last
// change, which lies 0 to 620 ns before the last edge: 0.40 to 1.03 us after
// the last edge at 100 MHz, 9.58 to 10.3 us at 10 MHz; ref_lost follows one
// pclk period later.
module ge_watchdog #(
    parameter int DIVIDE_LOG2    = 5,
    parameter int TIMEOUT_CYCLES = 100
) (
    input  logic clk_ref,
    input  logic presetn,
    input  logic pclk,
    input  logic prst_n,
    input  logic armed,
    output logic starved
);

    // ------------------------------------------------------------------ clk_ref
    logic                   divide_rst_n;
    logic [DIVIDE_LOG2-1:0] divide;
    logic                   ref_toggle;

    ge_reset_sync divide_reset (.clk(clk_ref), .arst_n(presetn), .rst_n(divide_rst_n));

    always_ff @(posedge clk_ref or negedge divide_rst_n) begin
        if (!divide_rst_n) begin
            divide     <= '0;
            ref_toggle <= 1'b0;
        end else begin
            divide <= divide + 1'b1;
            if (divide == '1)
                ref_toggle <= !ref_toggle;
        end
    end

    // ------------------------------------------------------------------ pclk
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
