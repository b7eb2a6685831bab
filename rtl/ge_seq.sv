// ============================================================================
// ge_seq.sv: start-up and restart sequencer in the clk_ref domain
// ============================================================================
`timescale 1ns / 1ps

// Bias and slicer are started by CTRL.pd in the pclk domain; this domain
// exists only once they run. The first start waits for the ring's current
// (RING_WAIT); the band changes only through a restart from the band search,
// after a channel change or a flagged loss of lock. An acquire that times
// out restarts the search too, for ever: no_band says when the search had
// ended at the bank's end with that band beyond the channel (no band
// reaches it), lol_fine when the loss of lock was seen by ge_lock's finer
// checks (cycle slips, one-sided signs) with the window count within +-1;
// both clear at the next frequency lock.
module ge_seq #(
    parameter int DTC_RESET_CYCLES = 4,
    parameter int ACQUIRE_CYCLES   = 8192,
    // RING_WAIT_CYCLES: see RING_WAIT below
    parameter int RING_WAIT_CYCLES = 3072
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        run,
    input  logic [28:0] fcw,
    input  logic        band_done,
    input  logic        freq_lock,
    input  logic        lost,
    input  logic        lost_fine,
    input  logic        band_at_end,
    input  logic        centred,
    input  logic        cal_done,
    input  logic        cal_fail,
    output logic [28:0] fcw_used,
    output logic [3:0]  state_code,
    output logic        dtc_rst,
    output logic        band_start,
    output logic        searching,
    output logic        hold,
    output logic        icp_load,
    output logic        accum_run,
    output logic        lock_enable,
    output logic        lock_restart,
    output logic        lockpt_enable,
    output logic        lms_enable,
    output logic        lms_load,
    output logic        lol_seen,
    output logic        lol_fine,
    output logic        no_band
);

    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        DTC_RESET  = 4'd1,
        SEARCH     = 4'd2,
        RELEASE    = 4'd3,
        ACQUIRE    = 4'd4,
        LOCK_POINT = 4'd5,
        CALIBRATE  = 4'd6,
        TRACK      = 4'd7,
        RING_WAIT  = 4'd8
    } state_t;

    localparam int RING_BITS = $clog2(RING_WAIT_CYCLES + 1);

    state_t               state;
    logic [13:0]          timer;
    logic                 operating;
    logic                 channel_change;
    logic [RING_BITS-1:0] ring_timer;
    logic                 ring_settled;

    assign state_code     = state;
    assign operating      = (state == ACQUIRE) || (state == LOCK_POINT)
                            || (state == CALIBRATE) || (state == TRACK);
    assign channel_change = (state != IDLE) && (state != RING_WAIT) && (fcw != fcw_used);

    assign dtc_rst       = (state == DTC_RESET);
    assign searching     = (state == DTC_RESET) || (state == SEARCH) || (state == RELEASE);
    assign hold          = !operating;
    assign accum_run     = operating;
    assign lock_enable   = operating;
    assign lockpt_enable = (state == LOCK_POINT) || (state == CALIBRATE) || (state == TRACK);
    assign lms_enable    = (state == CALIBRATE) || (state == TRACK);

    // ring current
    // ge_vco's fixed header takes its gate through 650 kOhm into 9.8 pF
    // (ip/ge_vco.spice), so the ring's current settles tens of us after
    // ge_bias starts, and the band search counts the ring. The count runs
    // from this domain's reset, which pd holds until ge_bias has started
    // (ge_ctrl), so it never ends early; after a stopped reference (reset
    // with the bias running) it runs again, which costs time only.
    // RING_WAIT_CYCLES = 3072 (61.4 us at 50 MHz): the ring's frequency is
    // within one K_vco count (f_ref / 16 = 3.125 MHz, 0.31 % of 1000 MHz)
    // of its settled value at most 43.7 us (tt) to 47.0 us (ss_hot, the
    // worst of the five corners) after pd falls, a bound from the gate's
    // measured time constant (doc/ring_repair.md, section 5). The wait is
    // 1.3 times the worst, for what the corners leave out: mismatch of the
    // filter resistor, and the K_vco count at vpre 0.65 V, where the
    // filtered header carries a larger share.
    assign ring_settled = (ring_timer == '0);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ring_timer <= RING_BITS'(RING_WAIT_CYCLES);
        else if (!ring_settled)
            ring_timer <= ring_timer - 1'b1;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            fcw_used     <= '0;
            band_start   <= 1'b0;
            icp_load     <= 1'b0;
            lock_restart <= 1'b0;
            lms_load     <= 1'b0;
            lol_seen     <= 1'b0;
            lol_fine     <= 1'b0;
            no_band      <= 1'b0;
        end else begin
            band_start   <= 1'b0;
            icp_load     <= 1'b0;
            lock_restart <= 1'b0;
            lms_load     <= 1'b0;

            if (!run) begin
                state <= IDLE;
            end else if (state == IDLE || state == RING_WAIT) begin
                // the channel is taken when the wait ends
                fcw_used <= fcw;
                if (ring_settled) begin
                    state    <= DTC_RESET;
                    timer    <= 14'(DTC_RESET_CYCLES);
                    lms_load <= 1'b1;
                end else begin
                    state <= RING_WAIT;
                end
            end else if (channel_change || operating && lost
                         || state == ACQUIRE && timer == 0) begin
                // restart from the band search; a loss of lock is flagged first
                if (!channel_change) begin
                    lol_seen <= 1'b1;
                    if (operating && lost && lost_fine)
                        lol_fine <= 1'b1;
                    if (state == ACQUIRE && timer == 0)
                        no_band <= band_at_end;
                end
                state      <= SEARCH;
                fcw_used   <= fcw;
                band_start <= 1'b1;
                lms_load   <= 1'b1;
            end else begin
                case (state)
                    DTC_RESET: begin
                        if (timer == 0) begin
                            state      <= SEARCH;
                            band_start <= 1'b1;
                        end else begin
                            timer <= timer - 14'd1;
                        end
                    end
                    SEARCH: begin
                        if (band_done && !band_start) begin
                            state    <= RELEASE;
                            icp_load <= 1'b1;
                        end
                    end
                    RELEASE: begin
                        state        <= ACQUIRE;
                        lock_restart <= 1'b1;
                        timer        <= 14'(ACQUIRE_CYCLES - 1);
                    end
                    ACQUIRE: begin
                        timer <= timer - 14'd1;
                        if (freq_lock) begin
                            state    <= LOCK_POINT;
                            lol_seen <= 1'b0;
                            lol_fine <= 1'b0;
                            no_band  <= 1'b0;
                        end
                    end
                    LOCK_POINT: begin
                        if (centred)
                            state <= CALIBRATE;
                    end
                    CALIBRATE: begin
                        if (cal_done || cal_fail)
                            state <= TRACK;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
