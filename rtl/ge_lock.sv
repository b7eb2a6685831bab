// ============================================================================
// ge_lock.sv: frequency lock and loss of lock on window counts
// ============================================================================
`timescale 1ns / 1ps

// In lock clk_div averages f_ref, so a window of 2^LOCK_LOG2 reference
// cycles holds that many divider cycles, +-1 where the two clocks' edges
// coincide.
module ge_lock #(
    parameter int LOCK_LOG2    = 7,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOST_WINDOWS = 2
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] count,
    input  logic        count_done,
    output logic        freq_lock,
    output logic        lost
);

    localparam logic [15:0] TARGET = 16'(1 << LOCK_LOG2);

    logic       in_window;
    logic [2:0] good_run;
    logic [2:0] bad_run;

    assign in_window = (count >= TARGET - 16'd1) && (count <= TARGET + 16'd1);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            good_run  <= '0;
            bad_run   <= '0;
            freq_lock <= 1'b0;
            lost      <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                good_run  <= '0;
                bad_run   <= '0;
                freq_lock <= 1'b0;
            end else if (count_done) begin
                if (in_window) begin
                    bad_run <= '0;
                    if (good_run < 3'(LOCK_WINDOWS))
                        good_run <= good_run + 3'd1;
                    if (good_run >= 3'(LOCK_WINDOWS - 1))
                        freq_lock <= 1'b1;
                end else begin
                    good_run <= '0;
                    if (freq_lock) begin
                        if (bad_run >= 3'(LOST_WINDOWS - 1)) begin
                            freq_lock <= 1'b0;
                            lost      <= 1'b1;
                            bad_run   <= '0;
                        end else begin
                            bad_run <= bad_run + 3'd1;
                        end
                    end
                end
            end
        end
    end

endmodule
