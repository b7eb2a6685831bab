// ============================================================================
// ge_lock.sv: frequency lock and loss of lock on window counts
// ============================================================================
`timescale 1ns / 1ps

// In lock clk_div averages f_ref, so a window of 2^LOCK_LOG2 reference
// cycles holds that many divider cycles, +-1 where the two clocks' edges
// coincide.
//
// The window cannot see a frequency error under 1/128 (0.78 %). Two finer
// checks run in frequency lock, and a window whose count is within +-1
// after either has fired ends the lock with lost_fine set (a window out of
// +-1 is the count's as before, so a large error is flagged by the count
// alone):
// - cycle slips: a reference cycle without, or with two, divider edges
//   (ge_freq); in lock there are none. A second slip within
//   2^SLIP_SPAN_LOG2 reference cycles of the first fires: a frequency error
//   of 1/4096 or more slips that often on an integer channel, while a lone
//   slip (a phase hit) passes.
// - one-sided signs: on a fractional channel a ring short of the channel
//   at the pump's rail need not slip. Its divider edges drift to where the
//   accumulator's word changes (clk_ref's falling edge, ge_ctrl) and stay
//   there, reading the lower modulus more often than the fraction asks, at
//   a ratio the slow ring meets: the divided clock averages f_ref, one
//   divider edge a reference cycle, while the output runs slow (the model at
//   a band top 0.5 % short of N 19.8: the reference about 8 ns ahead, every
//   window 128, sign 1 in about four cycles of five). Once the lock point has
//   been found (tracking: ge_seq's CALIBRATE and TRACK) the lock-point loop
//   keeps the sum of sign over a block of 64 cycles within +-12, stepping
//   ofs one code a block where it is not; ONE_SIDED_BLOCKS blocks in a row
//   beyond +-12 on the same side (128: longer than ofs's whole walk of 127
//   codes) fire.
module ge_lock #(
    parameter int LOCK_LOG2      = 7,
    parameter int LOCK_WINDOWS   = 4,
    parameter int LOST_WINDOWS   = 2,
    parameter int SLIP_SPAN_LOG2 = 12,
    parameter int BLOCK_LOG2       = 6,
    parameter int SIGN_THRESHOLD   = 12,
    parameter int ONE_SIDED_BLOCKS = 128
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] count,
    input  logic        count_done,
    input  logic        slip,
    input  logic        sign,
    input  logic        tracking,
    output logic        freq_lock,
    output logic        lost,
    output logic        lost_fine
);

    localparam logic [15:0] TARGET = 16'(1 << LOCK_LOG2);

    logic                      in_window;
    logic [2:0]                good_run;
    logic [2:0]                bad_run;
    logic [SLIP_SPAN_LOG2-1:0] slip_timer;

    assign in_window = (count >= TARGET - 16'd1) && (count <= TARGET + 16'd1);

    // one-sided signs: sign synchronised as in ge_lms, summed over blocks
    localparam int RUN_BITS = $clog2(ONE_SIDED_BLOCKS + 1);

    logic                  sign_meta;
    logic                  sign_sync;
    logic [BLOCK_LOG2-1:0] block_index;
    logic signed [7:0]     block_sum;
    logic signed [7:0]     block_total;
    logic                  block_up;
    logic                  block_down;
    logic                  run_up;
    logic [RUN_BITS-1:0]   run;
    logic                  one_sided;

    assign block_total = block_sum + (sign_sync ? 8'sd1 : -8'sd1);
    assign block_up    = block_total > 8'(SIGN_THRESHOLD);
    assign block_down  = block_total < -8'(SIGN_THRESHOLD);
    assign one_sided   = (run == RUN_BITS'(ONE_SIDED_BLOCKS));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sign_meta   <= 1'b0;
            sign_sync   <= 1'b0;
            block_index <= '0;
            block_sum   <= '0;
            run_up      <= 1'b0;
            run         <= '0;
        end else begin
            sign_meta <= sign;
            sign_sync <= sign_meta;
            if (!enable || !freq_lock || !tracking) begin
                block_index <= '0;
                block_sum   <= '0;
                run         <= '0;
            end else if (block_index != '1) begin
                block_index <= block_index + 1'b1;
                block_sum   <= block_total;
            end else begin
                block_index <= '0;
                block_sum   <= '0;
                if (!block_up && !block_down)
                    run <= '0;
                else if (run == '0 || block_up != run_up) begin
                    run    <= RUN_BITS'(1);
                    run_up <= block_up;
                end else if (!one_sided) begin
                    run <= run + 1'b1;
                end
            end
        end
    end

    // slips: the span runs from a slip; a second within it marks the window
    logic second_slip;
    logic marked;
    logic fine_marked;

    assign second_slip = enable && freq_lock && slip && (slip_timer != '0);
    assign fine_marked = marked || second_slip || one_sided;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            slip_timer <= '0;
            marked     <= 1'b0;
        end else begin
            if (!enable || !freq_lock)
                slip_timer <= '0;
            else if (slip && slip_timer == '0)
                slip_timer <= '1;
            else if (slip_timer != '0)
                slip_timer <= slip_timer - 1'b1;

            if (!enable || !freq_lock || count_done)
                marked <= 1'b0;
            else if (second_slip)
                marked <= 1'b1;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            good_run  <= '0;
            bad_run   <= '0;
            freq_lock <= 1'b0;
            lost      <= 1'b0;
            lost_fine <= 1'b0;
        end else begin
            lost      <= 1'b0;
            lost_fine <= 1'b0;
            if (!enable) begin
                good_run  <= '0;
                bad_run   <= '0;
                freq_lock <= 1'b0;
            end else if (count_done) begin
                if (in_window && freq_lock && fine_marked) begin
                    // slips or one-sided signs with the count inside +-1
                    good_run  <= '0;
                    bad_run   <= '0;
                    freq_lock <= 1'b0;
                    lost      <= 1'b1;
                    lost_fine <= 1'b1;
                end else if (in_window) begin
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
