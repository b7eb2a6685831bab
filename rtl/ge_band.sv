// ============================================================================
// ge_band.sv: band search and K_vco count with the loop held
// ============================================================================
`timescale 1ns / 1ps

// The divider runs at modulus 16 throughout, so a count over 2^6 reference
// cycles is 4 f_out / f_ref; band code up is lower frequency.
module ge_band #(
    parameter int SETTLE_CYCLES    = 32,
    parameter int PRECHARGE_CYCLES = 192,
    parameter int SEARCH_LOG2      = 6,
    parameter int KVCO_LOG2        = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [28:0] fcw,
    input  logic [15:0] count,
    input  logic        count_done,
    output logic [3:0]  band,
    output logic [1:0]  psel,
    output logic [3:0]  window_log2,
    output logic        restart,
    output logic        busy,
    output logic        band_done,
    output logic [15:0] kvco_count,
    output logic        kvco_valid,
    output logic        at_end
);

    typedef enum logic [2:0] {
        IDLE, SAR, NEAR_LOW, NEAR_HIGH, KVCO_LOW, KVCO_HIGH, PRECHARGE, DONE
    } state_t;

    localparam logic [1:0] PSEL_065 = 2'd0;
    localparam logic [1:0] PSEL_085 = 2'd1;
    localparam logic [1:0] PSEL_105 = 2'd2;

    state_t      state;
    logic        counting;
    logic [7:0]  timer;
    logic [1:0]  bit_index;
    logic [3:0]  best;
    logic [3:0]  trial;
    logic [15:0] count_low;
    logic [15:0] count_kvco_low;

    // count against N x 2^SEARCH_LOG2 / 16, fcw having 24 fraction bits
    function automatic logic [40:0] distance(input logic [15:0] n_count, input logic [28:0] word);
        logic [40:0] scaled;
        scaled = {3'd0, n_count, 22'd0};
        distance = (scaled > {12'd0, word}) ? scaled - {12'd0, word} : {12'd0, word} - scaled;
    endfunction

    logic too_fast;

    assign too_fast = {3'd0, count, 22'd0} > {12'd0, fcw};
    assign trial    = best | (4'd1 << bit_index);
    assign busy     = (state != IDLE) && (state != DONE);

    // The search counts every band at vpre 0.85 V (psel 01), the target
    // vctrl: a band picked there at -40 C holds its channel at 125 C and the
    // other way round, the drift plus half a step and one count inside the
    // band's span over 0.45 to 1.25 V (project row band_hold, 0 channels
    // lost at tt and ss_hot, least room 3.7 and 2.2 % of the channel). The
    // same measurement with the search at 0.65 V lost 19 channels at tt, and
    // at 1.05 V 14 at ss_hot (doc/ring_repair.md, section 7).
    always_comb begin
        band        = best;
        psel        = PSEL_085;
        window_log2 = 4'(SEARCH_LOG2);
        case (state)
            SAR:       band = trial;
            NEAR_HIGH: band = best + 4'd1;
            KVCO_LOW:  begin psel = PSEL_065; window_log2 = 4'(KVCO_LOG2); end
            KVCO_HIGH: begin psel = PSEL_105; window_log2 = 4'(KVCO_LOG2); end
            default:   ;
        endcase
    end

    // each measuring state: settle, restart the window, wait for its count
    logic measured;

    assign measured = counting && count_done;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            counting       <= 1'b0;
            timer          <= '0;
            bit_index      <= 2'd3;
            best           <= '0;
            count_low      <= '0;
            count_kvco_low <= '0;
            kvco_count     <= '0;
            kvco_valid     <= 1'b0;
            restart        <= 1'b0;
            band_done      <= 1'b0;
            at_end         <= 1'b0;
        end else begin
            restart    <= 1'b0;
            kvco_valid <= 1'b0;

            if (start) begin
                state     <= SAR;
                counting  <= 1'b0;
                timer     <= 8'(SETTLE_CYCLES);
                bit_index <= 2'd3;
                best      <= '0;
                band_done <= 1'b0;
                at_end    <= 1'b0;
            end else if (busy && !counting && state != PRECHARGE) begin
                if (timer == 0) begin
                    restart  <= 1'b1;
                    counting <= 1'b1;
                end else begin
                    timer <= timer - 8'd1;
                end
            end else if (measured) begin
                counting <= 1'b0;
                timer    <= 8'(SETTLE_CYCLES);
                case (state)
                    SAR: begin
                        if (too_fast)
                            best <= trial;
                        if (bit_index == 0)
                            state <= NEAR_LOW;
                        else
                            bit_index <= bit_index - 2'd1;
                    end
                    NEAR_LOW: begin
                        // the fastest band still slow, or the slowest still
                        // fast, at 0.85 V: the search ends at the bank's end
                        count_low <= count;
                        at_end    <= (best == 4'd0) && !too_fast || (best == 4'd15) && too_fast;
                        if (best == 4'd15)
                            state <= KVCO_LOW;
                        else
                            state <= NEAR_HIGH;
                    end
                    NEAR_HIGH: begin
                        if (distance(count, fcw) < distance(count_low, fcw))
                            best <= best + 4'd1;
                        state <= KVCO_LOW;
                    end
                    KVCO_LOW: begin
                        count_kvco_low <= count;
                        state          <= KVCO_HIGH;
                    end
                    KVCO_HIGH: begin
                        kvco_count <= (count > count_kvco_low) ? count - count_kvco_low : 16'd0;
                        kvco_valid <= 1'b1;
                        state      <= PRECHARGE;
                        timer      <= 8'(PRECHARGE_CYCLES);
                    end
                    default: ;
                endcase
            end else if (state == PRECHARGE) begin
                // C1 charges to vpre through R1 (0.6 us) before release
                if (timer == 0) begin
                    state     <= DONE;
                    band_done <= 1'b1;
                end else begin
                    timer <= timer - 8'd1;
                end
            end
        end
    end

endmodule
