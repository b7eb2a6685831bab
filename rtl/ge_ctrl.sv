// ============================================================================
// ge_ctrl.sv: control logic of the clock generator
// ============================================================================
`timescale 1ns / 1ps

module ge_ctrl #(
    parameter logic [7:0] TRIM_CEILING = ge_lms_pkg::TRIM_CEILING,
    parameter logic [7:0] SAFE_TRIM    = ge_lms_pkg::SAFE_TRIM,
    parameter int         LOCK_LOG2    = 7,
    parameter int         WATCHDOG     = 100,
    // reference cycles before the first band search, for the ring's current (ge_seq)
    parameter int         RING_WAIT    = 3072
) (
    // clocks and reset
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        pclk,
    input  logic        presetn,

    // APB3
    input  logic        psel_apb,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog side
    input  logic        sign,
    input  logic        cmp,
    output logic        pd,
    output logic [1:0]  psel,
    output logic        rst,
    output logic        rng,
    output logic [6:0]  th,
    output logic [3:0]  bin,
    output logic [7:0]  trim,
    output logic [2:0]  icp,
    output logic [6:0]  ofs,
    output logic        hold,
    output logic [3:0]  band,
    output logic [4:0]  mod,
    output logic [5:0]  sel,
    output logic        cclk
);

    localparam logic [4:0] MOD_SEARCH = 5'd16;

    // ------------------------------------------------------------------ pclk domain
    logic prst_n;

    ge_reset_sync pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(prst_n));

    logic        pd_reg;
    logic        start_reg;
    logic        icp_override;
    logic        band_override;
    logic        trim_override;
    logic        ofs_override;
    logic [28:0] fcw_reg;
    logic [2:0]  icp_value;
    logic [3:0]  band_value;
    logic [7:0]  trim_value;
    logic        rng_value;
    logic [6:0]  ofs_value;

    // read-back word
    logic [2:0]  icp_live;
    logic [3:0]  band_live;
    logic [7:0]  trim_live;
    logic        rng_live;
    logic [6:0]  ofs_live;
    logic        locked_live;
    logic        freq_lock_live;
    logic        lol_live;
    logic        cal_fail_live;
    logic        ofs_rail_live;
    logic        band_done_live;
    logic [3:0]  state_live;
    logic [15:0] fcount_live;
    logic [3:0]  fcount_log2_live;
    logic [15:0] kvco_live;
    logic        cmp_sync;
    logic        starved;
    logic        lol_fine_live;
    logic        no_band_live;

    ge_regs #(.TRIM_CEILING(TRIM_CEILING)) registers (
        .pclk          (pclk),
        .prst_n        (prst_n),
        .psel_apb      (psel_apb),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .pd            (pd_reg),
        .start         (start_reg),
        .icp_override  (icp_override),
        .band_override (band_override),
        .trim_override (trim_override),
        .ofs_override  (ofs_override),
        .fcw           (fcw_reg),
        .icp_value     (icp_value),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .rng_value     (rng_value),
        .ofs_value     (ofs_value),
        .duty_sel      (sel),
        .duty_cclk     (cclk),
        .icp_live      (icp_live),
        .band_live     (band_live),
        .trim_live     (trim_live),
        .rng_live      (rng_live),
        .ofs_live      (ofs_live),
        .locked        (locked_live),
        .freq_lock     (freq_lock_live),
        .lol_seen      (lol_live),
        .cal_fail      (cal_fail_live),
        .ofs_rail      (ofs_rail_live),
        .band_done     (band_done_live),
        .state_code    (state_live),
        .fcount        (fcount_live),
        .fcount_log2   (fcount_log2_live),
        .kvco_count    (kvco_live),
        .duty_cmp      (cmp_sync),
        .starved       (starved),
        .lol_fine      (lol_fine_live),
        .no_band       (no_band_live)
    );

    ge_sync_bit cmp_sync_bit (.clk(pclk), .rst_n(prst_n), .d(cmp), .q(cmp_sync));

    // reference watchdog: a toggle divided in clk_ref, on its own reset
    ge_watchdog #(.TIMEOUT_CYCLES(WATCHDOG)) watchdog (
        .clk_ref (clk_ref),
        .presetn (presetn),
        .pclk    (pclk),
        .prst_n  (prst_n),
        .armed   (!pd_reg),
        .starved (starved)
    );

    // bias, slicer and the other domains' resets
    logic ref_hold_n;
    logic dtc_rst_pclk;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            ref_hold_n   <= 1'b0;
            dtc_rst_pclk <= 1'b1;
        end else begin
            ref_hold_n   <= !pd_reg && !starved;
            dtc_rst_pclk <= pd_reg || starved;
        end
    end

    assign pd = pd_reg;

    // ------------------------------------------------------------------ clk_ref domain
    logic ref_rst_n;
    logic div_rst_n;

    ge_reset_sync ref_reset (.clk(clk_ref), .arst_n(ref_hold_n), .rst_n(ref_rst_n));
    ge_reset_sync div_reset (.clk(clk_div), .arst_n(ref_hold_n), .rst_n(div_rst_n));

    // configuration from the registers
    localparam int CONFIG_BITS = 57;

    logic [CONFIG_BITS-1:0] config_pclk;
    logic [CONFIG_BITS-1:0] config_ref;
    logic                   run;
    logic                   icp_override_ref;
    logic                   band_override_ref;
    logic                   trim_override_ref;
    logic                   ofs_override_ref;
    logic [28:0]            fcw;
    logic [2:0]             icp_value_ref;
    logic [3:0]             band_value_ref;
    logic [7:0]             trim_value_ref;
    logic                   rng_value_ref;
    logic [6:0]             ofs_value_ref;

    assign config_pclk = {start_reg, icp_override, band_override, trim_override, ofs_override,
                          fcw_reg, icp_value, band_value, trim_value, rng_value, ofs_value};

    // Crossing: configuration, pclk -> clk_ref, 57 bits
    //   scheme        two-phase request/acknowledge (ge_handshake), free-running
    //   held stable   config_sync.hold (57 flops, pclk): written when a request
    //                 is raised, unchanged until its acknowledge is back in pclk
    //   synchronisers config_sync.req_meta/req_sync (clk_ref) on req,
    //                 config_sync.ack_meta/ack_sync (pclk) on ack
    //   destination   config_sync.q (57 flops, clk_ref), loaded when req_sync
    //                 differs from ack
    //   latency       a register write reaches clk_ref 2.5 to 7.5 clk_ref cycles
    //                 (50 to 150 ns) after the pclk edge that wrote it
    //   reset         clk_ref side by ref_rst_n (q to the registers' reset words);
    //                 while ref_hold_n holds that domain in reset the pclk side
    //                 raises no request, so the first word after it is fresh
    ge_handshake #(
        .WIDTH       (CONFIG_BITS),
        .RESET_VALUE ({5'd0, 5'd20, 24'd0, 3'd3, 4'd8, SAFE_TRIM, 1'b0, 7'd0})
    ) config_sync (
        .src_clk   (pclk),
        .src_rst_n (prst_n),
        .src_clear (!ref_hold_n),
        .d         (config_pclk),
        .dst_clk   (clk_ref),
        .dst_rst_n (ref_rst_n),
        .dst_clear (1'b0),
        .q         (config_ref)
    );

    assign {run, icp_override_ref, band_override_ref, trim_override_ref, ofs_override_ref,
            fcw, icp_value_ref, band_value_ref, trim_value_ref, rng_value_ref,
            ofs_value_ref} = config_ref;

    // sequencer
    logic [28:0] fcw_used;
    logic [3:0]  state_code;
    logic        seq_dtc_rst;
    logic        band_start;
    logic        searching;
    logic        seq_hold;
    logic        icp_load;
    logic        accum_run;
    logic        lock_enable;
    logic        lock_restart;
    logic        lockpt_enable;
    logic        lms_enable;
    logic        lms_load;
    logic        lol_seen;
    logic        lol_fine;
    logic        no_band;
    logic        band_done;
    logic        freq_lock;
    logic        lost;
    logic        slip;
    logic        lost_fine;
    logic        band_at_end;
    logic        centred;
    logic        ofs_rail;
    logic        cal_done;
    logic        cal_fail;

    ge_seq #(.RING_WAIT_CYCLES(RING_WAIT)) sequencer (
        .clk_ref       (clk_ref),
        .rst_n         (ref_rst_n),
        .run           (run),
        .fcw           (fcw),
        .band_done     (band_done),
        .freq_lock     (freq_lock),
        .lost          (lost),
        .lost_fine     (lost_fine),
        .band_at_end   (band_at_end && !band_override_ref),
        .centred       (centred),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .fcw_used      (fcw_used),
        .state_code    (state_code),
        .dtc_rst       (seq_dtc_rst),
        .band_start    (band_start),
        .searching     (searching),
        .hold          (seq_hold),
        .icp_load      (icp_load),
        .accum_run     (accum_run),
        .lock_enable   (lock_enable),
        .lock_restart  (lock_restart),
        .lockpt_enable (lockpt_enable),
        .lms_enable    (lms_enable),
        .lms_load      (lms_load),
        .lol_seen      (lol_seen),
        .lol_fine      (lol_fine),
        .no_band       (no_band)
    );

    // the two reasons, levels held from the restart to the next lock
    ge_sync_bit lol_fine_sync (.clk(pclk), .rst_n(prst_n), .d(lol_fine), .q(lol_fine_live));
    ge_sync_bit no_band_sync (.clk(pclk), .rst_n(prst_n), .d(no_band), .q(no_band_live));

    // frequency counter, shared by the band search and the lock detector
    logic [15:0] count;
    logic        count_done;
    logic [3:0]  band_window_log2;
    logic        band_restart;
    logic [3:0]  window_log2;
    logic        count_restart;
    logic [3:0]  band_search;
    logic [1:0]  band_psel;
    logic        band_busy;
    logic [15:0] kvco_count;
    logic        kvco_valid;

    assign window_log2   = searching ? band_window_log2 : 4'(LOCK_LOG2);
    assign count_restart = searching ? band_restart : lock_restart;

    ge_freq counter (
        .clk_ref     (clk_ref),
        .ref_rst_n   (ref_rst_n),
        .clk_div     (clk_div),
        .div_rst_n   (div_rst_n),
        .window_log2 (window_log2),
        .restart     (count_restart),
        .count       (count),
        .done        (count_done),
        .slip        (slip)
    );

    ge_band band_search_unit (
        .clk_ref     (clk_ref),
        .rst_n       (ref_rst_n),
        .start       (band_start),
        .fcw         (fcw_used),
        .count       (count),
        .count_done  (count_done),
        .band        (band_search),
        .psel        (band_psel),
        .window_log2 (band_window_log2),
        .restart     (band_restart),
        .busy        (band_busy),
        .band_done   (band_done),
        .kvco_count  (kvco_count),
        .kvco_valid  (kvco_valid),
        .at_end      (band_at_end)
    );

    ge_lock #(.LOCK_LOG2(LOCK_LOG2)) lock_detector (
        .clk_ref    (clk_ref),
        .rst_n      (ref_rst_n),
        .enable     (lock_enable),
        .count      (count),
        .count_done (count_done),
        .slip       (slip),
        .sign       (sign),
        .tracking   (lms_enable),
        .freq_lock  (freq_lock),
        .lost       (lost),
        .lost_fine  (lost_fine)
    );

    // pump current rule
    logic [2:0] icp_rule;
    logic [2:0] icp_chosen;

    ge_icp icp_rule_unit (
        .clk_ref    (clk_ref),
        .rst_n      (ref_rst_n),
        .start      (kvco_valid),
        .fcw        (fcw_used),
        .kvco_count (kvco_count),
        .icp        (icp_rule),
        .busy       ()
    );

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            icp_chosen <= 3'd3;
        else if (icp_load)
            icp_chosen <= icp_rule;
    end

    // accumulator, held until the loop is released
    logic        accum_rst_n;
    logic [4:0]  accum_mod;
    logic [6:0]  code;
    logic [23:0] residue;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            accum_rst_n <= 1'b0;
        else
            accum_rst_n <= accum_run;
    end

    ge_accum accumulator (
        .clk_ref  (clk_ref),
        .arst_n   (ref_rst_n),
        .rst_n    (accum_rst_n),
        .fcw_int  (fcw_used[28:24]),
        .fcw_frac (fcw_used[23:0]),
        .mod      (accum_mod),
        .th       (th),
        .bin      (bin),
        .code     (code),
        .residue  (residue)
    );

    // modulus 16 in the band search, switched on the falling edge like the
    // accumulator's word so that ge_div never reads a word changing at a
    // PFD edge
    logic search_fall;

    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            search_fall <= 1'b0;
        else
            search_fall <= searching;
    end

    assign mod = search_fall ? MOD_SEARCH : accum_mod;

    // lock point and gain calibration
    logic [7:0] lms_trim;
    logic       lms_rng;
    logic [6:0] lms_ofs;
    logic       rng_start;

    // half scale for periods of 1.11 ns and less
    assign rng_start = (fcw_used[28:24] >= ge_lms_pkg::RNG_START_N);

    ge_lms #(.TRIM_CEILING(TRIM_CEILING), .SAFE_TRIM(SAFE_TRIM)) calibration (
        .clk_ref          (clk_ref),
        .rst_n            (ref_rst_n),
        .load             (lms_load),
        .rng_start        (rng_start),
        .lockpt_enable    (lockpt_enable),
        .lms_enable       (lms_enable),
        .sign             (sign),
        .residue          (residue),
        .trim_override_en (trim_override_ref),
        .trim_override    (trim_value_ref),
        .rng_override     (rng_value_ref),
        .ofs_override_en  (ofs_override_ref),
        .ofs_override     (ofs_value_ref),
        .trim             (lms_trim),
        .rng              (lms_rng),
        .ofs              (lms_ofs),
        .centred          (centred),
        .ofs_rail         (ofs_rail),
        .cal_fail         (cal_fail),
        .cal_done         (cal_done)
    );

    // registered analog controls
    logic seq_dtc_rst_q;
    logic locked;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            psel          <= 2'd1;
            hold          <= 1'b1;
            band          <= 4'd8;
            icp           <= 3'd3;
            trim          <= SAFE_TRIM;
            rng           <= 1'b0;
            ofs           <= '0;
            seq_dtc_rst_q <= 1'b0;
            locked        <= 1'b0;
        end else begin
            psel          <= band_psel;
            hold          <= seq_hold;
            band          <= band_override_ref ? band_value_ref : band_search;
            icp           <= icp_override_ref ? icp_value_ref : icp_chosen;
            trim          <= lms_trim;
            rng           <= lms_rng;
            ofs           <= lms_ofs;
            seq_dtc_rst_q <= seq_dtc_rst;
            locked        <= freq_lock && centred && !ofs_rail;
        end
    end

    // DTC reset: pd or a stopped reference (pclk) or the start-up step
    assign rst = dtc_rst_pclk || seq_dtc_rst_q;

    // ------------------------------------------------------------------ read-back into pclk
    localparam int STATUS_BITS = 69;

    logic [STATUS_BITS-1:0] status_ref;
    logic [STATUS_BITS-1:0] status_pclk;

    assign status_ref = {icp, band, trim, rng, ofs, locked, freq_lock, lol_seen, cal_fail,
                         ofs_rail, band_done, state_code, count, window_log2, kvco_count};

    // Crossing: status, clk_ref -> pclk, 69 bits
    //   scheme        two-phase request/acknowledge (ge_handshake), free-running
    //   held stable   status_sync.hold (69 flops, clk_ref): one clk_ref edge's
    //                 snapshot, unchanged until its acknowledge is back in clk_ref
    //   synchronisers status_sync.req_meta/req_sync (pclk) on req,
    //                 status_sync.ack_meta/ack_sync (clk_ref) on ack
    //   destination   status_sync.q (69 flops, pclk), loaded when req_sync
    //                 differs from ack
    //   latency       a change in clk_ref reaches pclk 4 to 12 pclk cycles
    //                 (40 to 120 ns) after the clk_ref edge that made it; a
    //                 value held for less than one handshake (60 to 90 ns),
    //                 such as the sequencer's one-cycle RELEASE, may be missed;
    //                 lol_seen, which ge_regs keeps sticky, is held from the
    //                 restart to the next frequency lock (a band search or more)
    //   reset         clk_ref side by ref_rst_n; while ref_hold_n holds that
    //                 domain in reset (pd, a stopped reference) the pclk side
    //                 shows its reset state, STATUS_RESET, without a clk_ref edge
    localparam logic [STATUS_BITS-1:0] STATUS_RESET =
        {3'd3, 4'd8, SAFE_TRIM, 1'b0, 7'd0, 1'b0, 1'b0, 1'b0, 1'b0,
         1'b0, 1'b0, 4'd0, 16'd0, 4'(LOCK_LOG2), 16'd0};

    ge_handshake #(
        .WIDTH       (STATUS_BITS),
        .RESET_VALUE (STATUS_RESET)
    ) status_sync (
        .src_clk   (clk_ref),
        .src_rst_n (ref_rst_n),
        .src_clear (1'b0),
        .d         (status_ref),
        .dst_clk   (pclk),
        .dst_rst_n (prst_n),
        .dst_clear (!ref_hold_n),
        .q         (status_pclk)
    );

    assign {icp_live, band_live, trim_live, rng_live, ofs_live, locked_live, freq_lock_live,
            lol_live, cal_fail_live, ofs_rail_live, band_done_live, state_live, fcount_live,
            fcount_log2_live, kvco_live} = status_pclk;

endmodule
