// ============================================================================
// ge_accum_cosim.sv: ge_accum with packed ports for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps the A-device's node lists onto one input and one output
// vector, first node to the most significant bit.
module ge_accum_cosim #(
    parameter int FCW_A_INT  = 19,
    parameter int FCW_A_FRAC = 10066330,
    parameter int FCW_B_INT  = 19,
    parameter int FCW_B_FRAC = 13421773,
    parameter int PRELOAD    = 0,
    parameter int RESIDUE0   = 0,
    parameter int MOD0       = 20,
    parameter int CODE0      = 64
) (
    input  logic [2:0]  digital_in,
    output logic [15:0] digital_out
);

    logic        clk;
    logic        rst_n_in;
    logic        rst_n;
    logic        step;
    logic [4:0]  fcw_int;
    logic [23:0] fcw_frac;
    logic [4:0]  mod;
    logic [6:0]  th;
    logic [3:0]  bin;
    logic [6:0]  code;

    assign {clk, rst_n_in, step} = digital_in;

    // a preloaded run never resets: the bridge's first value must not clear the preset
    assign rst_n = (PRELOAD != 0) ? 1'b1 : rst_n_in;

    // channel select, read at the rising edge like a register field
    assign fcw_int  = step ? 5'(FCW_B_INT)   : 5'(FCW_A_INT);
    assign fcw_frac = step ? 24'(FCW_B_FRAC) : 24'(FCW_A_FRAC);

    // the bridge's one reset is the domain's: mod reads 20 while it is low,
    // as before the hold word, so the decks' reset checks are unchanged
    ge_accum accumulator (
        .clk_ref  (clk),
        .arst_n   (rst_n),
        .rst_n    (rst_n),
        .fcw_int  (fcw_int),
        .fcw_frac (fcw_frac),
        .mod      (mod),
        .th       (th),
        .bin      (bin),
        .code     (code)
    );

    // bench preset: the state just after the falling edge that follows edge -1
    // of a locked run, so the first reference edge continues the sequence
    initial begin
        if (PRELOAD != 0) begin
            accumulator.reset_stage = 3'b111;
            accumulator.residue     = 24'(RESIDUE0);
            accumulator.mod_next    = 5'(MOD0);
            accumulator.mod         = 5'(MOD0);
            accumulator.code        = 7'(CODE0);
            accumulator.th          = 7'((8'd1 << (CODE0 >> 4)) - 8'd1);
            accumulator.bin         = 4'(CODE0 & 15);
        end
    end

    assign digital_out = {mod, th, bin};

endmodule
