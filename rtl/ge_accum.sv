// ============================================================================
// ge_accum.sv: fractional accumulator, modulus and DTC code
// ============================================================================
`timescale 1ns / 1ps

module ge_accum (
    input  logic        clk_ref,
    input  logic        arst_n,     // the clk_ref domain's reset (the clock may be stopped)
    input  logic        rst_n,      // holds the accumulator at its start, released in step
    input  logic [4:0]  fcw_int,
    input  logic [23:0] fcw_frac,
    output logic [4:0]  mod,
    output logic [6:0]  th,
    output logic [3:0]  bin,
    output logic [6:0]  code,
    output logic [23:0] residue
);

    localparam logic [4:0] MOD_IDLE    = 5'd20;
    localparam logic [4:0] MOD_LOWEST  = 5'd12;
    localparam logic [6:0] CODE_CENTRE = 7'd64;

    // reset synchroniser
    // mod leaves the hold one falling edge before the rest, with mod_next
    // loaded with fcw_int, and no output is unknown once rst_n has been low.
    logic [2:0] reset_stage;
    logic       mod_reset_n;
    logic       reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_stage <= 3'b000;
        else
            reset_stage <= {reset_stage[1:0], 1'b1};
    end

    assign mod_reset_n = reset_stage[1];
    assign reset_n     = reset_stage[2];

    // accumulator, rising edge k
    logic [23:0] residue_sum;
    logic        carry;
    logic [4:0]  mod_next;

    assign {carry, residue_sum} = {1'b0, residue} + {1'b0, fcw_frac};

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            residue <= '0;
        else
            residue <= residue_sum;
    end

    always_ff @(posedge clk_ref) begin
        if (!reset_n)
            mod_next <= fcw_int;
        else
            mod_next <= fcw_int + {4'd0, carry};
    end

    // modulus launch, falling edge after k
    // ge_div latches it near edge k+1, for the cycle ending at edge k+2.
    // While the accumulator is held the word is the channel's integer part,
    // launched on every falling edge, so the divider runs at the channel's
    // rate up to and from the release (not at 20 for the three edges of the
    // release). Only the domain's reset, which cannot load fcw_int and may
    // come with the clock stopped, clears it to MOD_IDLE; so does a channel
    // below 12, the sequencer's cleared channel before its first start.
    logic [4:0] mod_hold;

    assign mod_hold = (fcw_int < MOD_LOWEST) ? MOD_IDLE : fcw_int;

    always_ff @(negedge clk_ref or negedge arst_n) begin
        if (!arst_n)
            mod <= MOD_IDLE;
        else if (!mod_reset_n)
            mod <= mod_hold;
        else
            mod <= mod_next;
    end

    // code launch, rising edge k+1
    // The divider edge comes r T_out early, so the reference is delayed by
    // (1 - r) T_out. ge_dtc latches the code at its trough and applies it to
    // edge k+2, together with the modulus launched above.
    logic [6:0] code_next;
    logic [2:0] code_coarse;

    assign code_next   = 7'd127 - residue[23:17];
    assign code_coarse = code_next[6:4];

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            code <= CODE_CENTRE;
            th   <= 7'b0001111;
            bin  <= 4'b0000;
        end else begin
            code <= code_next;
            th   <= 7'((8'd1 << code_coarse) - 8'd1);
            bin  <= code_next[3:0];
        end
    end

endmodule
