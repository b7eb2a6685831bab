// ============================================================================
// ge_regs.sv: APB3 register block in the pclk domain
// ============================================================================
`timescale 1ns / 1ps

// pclk runs at 10 to 100 MHz, from any source (the reference's crystal
// included: the watchdog sees a divided toggle, ge_watchdog). The watchdog's
// count of 100 pclk cycles is sized at the fastest pclk; at the slowest,
// STATUS.ref_lost rises 9.7 to 10.4 us after the reference's last edge
// (0.41 to 1.04 us at 100 MHz).
//
// STATUS: [0] locked, [1] lol (sticky, W1C), [2] cal_fail, [3] ofs_rail,
// [4] ref_lost (sticky, W1C), [5] band_done, [6] error (sticky, W1C),
// [7] freq_lock, [11:8] state, [12] no_band (the last acquire timed out in
// an end band beyond the channel: no band reaches it; clears at frequency
// lock), [13] lol_fine (sticky, W1C: a loss of lock seen while the window
// count stayed within +-1, by cycle slips or one-sided signs, ge_lock).
module ge_regs #(
    parameter logic [7:0] TRIM_CEILING = 8'd191
) (
    input  logic        pclk,
    input  logic        prst_n,

    // APB3
    input  logic        psel_apb,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // fields written
    output logic        pd,
    output logic        start,
    output logic        icp_override,
    output logic        band_override,
    output logic        trim_override,
    output logic        ofs_override,
    output logic [28:0] fcw,
    output logic [2:0]  icp_value,
    output logic [3:0]  band_value,
    output logic [7:0]  trim_value,
    output logic        rng_value,
    output logic [6:0]  ofs_value,
    output logic [5:0]  duty_sel,
    output logic        duty_cclk,

    // read-back, already in the pclk domain
    input  logic [2:0]  icp_live,
    input  logic [3:0]  band_live,
    input  logic [7:0]  trim_live,
    input  logic        rng_live,
    input  logic [6:0]  ofs_live,
    input  logic        locked,
    input  logic        freq_lock,
    input  logic        lol_seen,
    input  logic        cal_fail,
    input  logic        ofs_rail,
    input  logic        band_done,
    input  logic [3:0]  state_code,
    input  logic [15:0] fcount,
    input  logic [3:0]  fcount_log2,
    input  logic [15:0] kvco_count,
    input  logic        duty_cmp,
    input  logic        starved,
    input  logic        lol_fine,
    input  logic        no_band
);

    // addresses
    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_FCW    = 8'h04;
    localparam logic [7:0] ADDR_ICP    = 8'h08;
    localparam logic [7:0] ADDR_BAND   = 8'h0C;
    localparam logic [7:0] ADDR_TRIM   = 8'h10;
    localparam logic [7:0] ADDR_OFS    = 8'h14;
    localparam logic [7:0] ADDR_STATUS = 8'h18;
    localparam logic [7:0] ADDR_FCOUNT = 8'h1C;
    localparam logic [7:0] ADDR_DUTY   = 8'h20;
    localparam logic [7:0] ADDR_KVCO   = 8'h24;

    localparam logic [28:0] FCW_RESET = {5'd20, 24'd0};

    logic write;
    logic mapped;
    logic refused;

    assign write  = psel_apb && penable && pwrite;
    assign pready = 1'b1;

    // out-of-range words: N outside 12 to 20, trim above its ceiling
    logic fcw_legal;
    logic trim_legal;

    assign fcw_legal  = (pwdata[31:29] == 3'd0)
                        && (pwdata[28:24] >= 5'd12)
                        && ((pwdata[28:24] < 5'd20) || (pwdata[28:0] == {5'd20, 24'd0}));
    assign trim_legal = (pwdata[7:0] <= TRIM_CEILING);

    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_FCW, ADDR_ICP, ADDR_BAND, ADDR_TRIM, ADDR_OFS,
            ADDR_STATUS, ADDR_FCOUNT, ADDR_DUTY, ADDR_KVCO: mapped = 1'b1;
            default:                                         mapped = 1'b0;
        endcase
        refused = write && (paddr == ADDR_FCW && !fcw_legal || paddr == ADDR_TRIM && !trim_legal);
    end

    assign pslverr = psel_apb && penable && (!mapped || refused);

    // writes
    logic lol_sticky;
    logic fine_sticky;
    logic ref_lost;
    logic error;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            pd            <= 1'b1;
            start         <= 1'b0;
            icp_override  <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            ofs_override  <= 1'b0;
            fcw           <= FCW_RESET;
            icp_value     <= 3'd3;
            band_value    <= 4'd8;
            trim_value    <= 8'd128;
            rng_value     <= 1'b0;
            ofs_value     <= '0;
            duty_sel      <= '0;
            duty_cclk     <= 1'b0;
            lol_sticky    <= 1'b0;
            fine_sticky   <= 1'b0;
            ref_lost      <= 1'b0;
            error         <= 1'b0;
        end else begin
            if (write && !refused) begin
                case (paddr)
                    ADDR_CTRL: begin
                        pd            <= pwdata[0];
                        start         <= pwdata[1];
                        icp_override  <= pwdata[4];
                        band_override <= pwdata[5];
                        trim_override <= pwdata[6];
                        ofs_override  <= pwdata[7];
                    end
                    ADDR_FCW:  fcw <= pwdata[28:0];
                    ADDR_ICP:  icp_value <= pwdata[2:0];
                    ADDR_BAND: band_value <= pwdata[3:0];
                    ADDR_TRIM: begin
                        trim_value <= pwdata[7:0];
                        rng_value  <= pwdata[8];
                    end
                    ADDR_OFS:  ofs_value <= pwdata[6:0];
                    ADDR_DUTY: begin
                        duty_sel  <= pwdata[5:0];
                        duty_cclk <= pwdata[8];
                    end
                    default: ;
                endcase
            end

            // sticky status: set wins over a clearing write
            if (write && paddr == ADDR_STATUS && pwdata[1])
                lol_sticky <= 1'b0;
            if (lol_seen)
                lol_sticky <= 1'b1;

            if (write && paddr == ADDR_STATUS && pwdata[13])
                fine_sticky <= 1'b0;
            if (lol_fine)
                fine_sticky <= 1'b1;

            if (write && paddr == ADDR_STATUS && pwdata[4])
                ref_lost <= 1'b0;
            if (starved)
                ref_lost <= 1'b1;

            if (write && paddr == ADDR_STATUS && pwdata[6])
                error <= 1'b0;
            if (refused)
                error <= 1'b1;
        end
    end

    // reads
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CTRL:   prdata = {24'd0, ofs_override, trim_override, band_override,
                                   icp_override, 2'd0, start, pd};
            ADDR_FCW:    prdata = {3'd0, fcw};
            ADDR_ICP:    prdata = {29'd0, icp_live};
            ADDR_BAND:   prdata = {28'd0, band_live};
            ADDR_TRIM:   prdata = {23'd0, rng_live, trim_live};
            ADDR_OFS:    prdata = {25'd0, ofs_live};
            ADDR_STATUS: prdata = {18'd0, fine_sticky, no_band, state_code, freq_lock, error,
                                   band_done, ref_lost, ofs_rail, cal_fail, lol_sticky, locked};
            ADDR_FCOUNT: prdata = {12'd0, fcount_log2, fcount};
            ADDR_DUTY:   prdata = {15'd0, duty_cmp, 7'd0, duty_cclk, 2'd0, duty_sel};
            ADDR_KVCO:   prdata = {16'd0, kvco_count};
            default:     prdata = '0;
        endcase
    end

endmodule
