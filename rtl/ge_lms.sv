// ============================================================================
// ge_lms.sv: lock-point loop on ofs and sign-sign LMS of the DTC trim
// ============================================================================
`timescale 1ns / 1ps

// Decisions are summed over blocks of 64 reference cycles. The lock-point
// loop steps ofs until sign has zero mean; the LMS steps trim on the sum of
// sign x h, h = +1 for r >= 1/2 (the residue's top bit r[23]) and -1 below:
// at a fraction of 1/2 the residue alternates 0 and 1/2 and h has zero mean.
// The DTC code is 127 - r[23:17], so with full scale
// above T_out the reference leads more often for large r: a positive
// correlation means full scale is too large, and trim steps down.
// The constants come from ge_lms_pkg (rtl/ge_lms_pkg.sv), which
// model/gen_ge_lms.py writes from model/lms_rule.py; the model's LMS
// (lms_rule.LmsRule) is this module edge for edge (tests/test_lms_paths.py).
module ge_lms #(
    parameter int         BLOCK_LOG2     = ge_lms_pkg::BLOCK_LOG2,
    parameter int         OFS_THRESHOLD  = ge_lms_pkg::OFS_THRESHOLD,
    parameter int         LMS_THRESHOLD  = ge_lms_pkg::LMS_THRESHOLD,
    parameter int         MIN_SPREAD     = ge_lms_pkg::MIN_SPREAD,
    parameter int         RAIL_BLOCKS    = ge_lms_pkg::RAIL_BLOCKS,
    parameter int         SETTLED_BLOCKS = ge_lms_pkg::SETTLED_BLOCKS,
    parameter logic [7:0] TRIM_CEILING   = ge_lms_pkg::TRIM_CEILING,
    parameter logic [7:0] SAFE_TRIM      = ge_lms_pkg::SAFE_TRIM
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        load,
    input  logic        rng_start,
    input  logic        lockpt_enable,
    input  logic        lms_enable,
    input  logic        sign,
    input  logic [23:0] residue,
    input  logic        trim_override_en,
    input  logic [7:0]  trim_override,
    input  logic        rng_override,
    input  logic        ofs_override_en,
    input  logic [6:0]  ofs_override,
    output logic [7:0]  trim,
    output logic        rng,
    output logic [6:0]  ofs,
    output logic        centred,
    output logic        ofs_rail,
    output logic        cal_fail,
    output logic        cal_done
);

    localparam int BLOCK = 1 << BLOCK_LOG2;

    localparam logic signed [6:0] OFS_MAX = ge_lms_pkg::OFS_MAX;
    localparam logic signed [6:0] OFS_MIN = ge_lms_pkg::OFS_MIN;

    // sign, two flops
    // ge_pfd retimes sign on ref_dtc's falling edge, so the first flop here
    // sees a stable level; the pair is kept for the latch's metastability.
    logic sign_meta;
    logic sign_sync;

    // regressor h (r[23]: +1 for r >= 1/2), delayed to the PFD edge of sign_sync
    // The residue registered at edge k sets the code and modulus of PFD
    // edge k+2, whose sign is in sign_sync after edge k+4.
    logic [3:0] half_delay;
    logic       half_paired;

    assign half_paired = half_delay[3];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sign_meta  <= 1'b0;
            sign_sync  <= 1'b0;
            half_delay <= '0;
        end else begin
            sign_meta  <= sign;
            sign_sync  <= sign_meta;
            half_delay <= {half_delay[2:0], residue[23]};
        end
    end

    // block sums, including this edge's pair
    logic [BLOCK_LOG2-1:0] block_index;
    logic signed [7:0]     sign_sum;
    logic signed [7:0]     corr_sum;
    logic [7:0]            high_count;
    logic signed [7:0]     sign_total;
    logic signed [7:0]     corr_total;
    logic [7:0]            high_total;
    logic                  block_end;

    assign sign_total = sign_sum + (sign_sync ? 8'sd1 : -8'sd1);
    assign corr_total = corr_sum + ((sign_sync == half_paired) ? 8'sd1 : -8'sd1);
    assign high_total = high_count + {7'd0, half_paired};
    assign block_end  = lockpt_enable && (block_index == BLOCK_LOG2'(BLOCK - 1));

    // decisions at the block's end
    logic ofs_up;
    logic ofs_down;
    logic trim_up;
    logic trim_down;
    logic spread;
    logic ofs_free;
    logic lms_free;

    assign ofs_free  = lockpt_enable && !ofs_override_en;
    assign lms_free  = lms_enable && !trim_override_en && !cal_fail;
    assign ofs_up    = sign_total > 8'(OFS_THRESHOLD);
    assign ofs_down  = sign_total < -8'(OFS_THRESHOLD);
    assign trim_down = corr_total > 8'(LMS_THRESHOLD);
    assign trim_up   = corr_total < -8'(LMS_THRESHOLD);
    assign spread    = (high_total >= 8'(MIN_SPREAD)) && (high_total <= 8'(BLOCK - MIN_SPREAD));

    logic [7:0]        trim_state;
    logic              rng_state;
    logic signed [6:0] ofs_state;
    logic              rng_switched;
    logic [2:0]        rail_blocks;
    logic [3:0]        quiet_blocks;
    logic              pushed_up;
    logic              pushed_down;
    logic              switch_helps;

    // the other range moves full scale the way the sum pushes: up from
    // range 1 (half scale), down from range 0 (full scale)
    assign switch_helps = trim_up ? rng_state : !rng_state;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            block_index  <= '0;
            sign_sum     <= '0;
            corr_sum     <= '0;
            high_count   <= '0;
            trim_state   <= SAFE_TRIM;
            rng_state    <= 1'b0;
            ofs_state    <= '0;
            rng_switched <= 1'b0;
            rail_blocks  <= '0;
            quiet_blocks <= '0;
            centred      <= 1'b0;
            pushed_up    <= 1'b0;
            pushed_down  <= 1'b0;
            ofs_rail     <= 1'b0;
            cal_fail     <= 1'b0;
            cal_done     <= 1'b0;
        end else if (load) begin
            block_index  <= '0;
            sign_sum     <= '0;
            corr_sum     <= '0;
            high_count   <= '0;
            trim_state   <= SAFE_TRIM;
            rng_state    <= rng_start;
            ofs_state    <= '0;
            rng_switched <= 1'b0;
            rail_blocks  <= '0;
            quiet_blocks <= '0;
            centred      <= 1'b0;
            pushed_up    <= 1'b0;
            pushed_down  <= 1'b0;
            ofs_rail     <= 1'b0;
            cal_fail     <= 1'b0;
            cal_done     <= 1'b0;
        end else begin
            // overridden values are tracked, so a release starts from them
            if (ofs_override_en)
                ofs_state <= ofs_override;
            if (trim_override_en) begin
                trim_state <= trim_override;
                rng_state  <= rng_override;
            end

            if (!lockpt_enable) begin
                block_index <= '0;
                sign_sum    <= '0;
                corr_sum    <= '0;
                high_count  <= '0;
                centred     <= 1'b0;
                pushed_up   <= 1'b0;
                pushed_down <= 1'b0;
            end else if (!block_end) begin
                block_index <= block_index + 1'b1;
                sign_sum    <= sign_total;
                corr_sum    <= corr_total;
                high_count  <= high_total;
            end else begin
                block_index <= '0;
                sign_sum    <= '0;
                corr_sum    <= '0;
                high_count  <= '0;

                // lock point
                // A lone step is dither about the centre; two in one
                // direction mean the lock point is moving.
                if (!ofs_up && !ofs_down)
                    centred <= 1'b1;
                else if (ofs_up && pushed_up || ofs_down && pushed_down)
                    centred <= 1'b0;
                pushed_up   <= ofs_up;
                pushed_down <= ofs_down;
                if (ofs_free) begin
                    if (ofs_up && ofs_state == OFS_MAX || ofs_down && ofs_state == OFS_MIN) begin
                        ofs_rail <= 1'b1;
                    end else begin
                        ofs_rail <= 1'b0;
                        if (ofs_up)
                            ofs_state <= ofs_state + 7'sd1;
                        else if (ofs_down)
                            ofs_state <= ofs_state - 7'sd1;
                    end
                end

                // gain
                if (lms_free) begin
                    if (!spread || !trim_up && !trim_down) begin
                        rail_blocks <= '0;
                        if (quiet_blocks == 4'(SETTLED_BLOCKS - 1))
                            cal_done <= 1'b1;
                        else
                            quiet_blocks <= quiet_blocks + 4'd1;
                    end else if (trim_up && trim_state >= TRIM_CEILING
                                 || trim_down && trim_state == 8'd0) begin
                        // At a rail with the correlation still pushing: the
                        // other range once, only where it moves full scale
                        // the way the sum pushes (switch_helps), else a
                        // flagged failure. Range 0 is full scale, range 1
                        // half: range 0 helps range 1 too short at its
                        // ceiling, range 1 helps range 0 too long at trim 0;
                        // nothing helps range 0 too short or range 1 too
                        // long, where the other range lies further off. The
                        // failure holds the rail it was found at: as the
                        // switch only goes the helping way, that is range
                        // 0's ceiling when too short and range 1's trim 0
                        // when too long, the longest and the shortest full
                        // scale the register reaches (or, were the ranges
                        // to leave a gap, the second range's side of it).
                        quiet_blocks <= '0;
                        if (rail_blocks == 3'(RAIL_BLOCKS - 1)) begin
                            rail_blocks <= '0;
                            if (!rng_switched && switch_helps) begin
                                rng_switched <= 1'b1;
                                rng_state    <= !rng_state;
                                trim_state   <= SAFE_TRIM;
                            end else begin
                                cal_fail <= 1'b1;
                            end
                        end else begin
                            rail_blocks <= rail_blocks + 3'd1;
                        end
                    end else begin
                        quiet_blocks <= '0;
                        rail_blocks  <= '0;
                        cal_done     <= 1'b0;
                        if (trim_up)
                            trim_state <= trim_state + 8'd1;
                        else
                            trim_state <= trim_state - 8'd1;
                    end
                end
            end
        end
    end

    assign trim = trim_override_en ? trim_override : trim_state;
    assign rng  = trim_override_en ? rng_override : rng_state;
    assign ofs  = ofs_override_en ? ofs_override : ofs_state;

endmodule
