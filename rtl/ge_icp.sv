// ============================================================================
// ge_icp.sv: pump current code from N and the counted K_vco
// ============================================================================
`timescale 1ns / 1ps

// The code whose current is nearest in ratio to
//   I = 20 uA x (200 MHz/V / 19.8) x N / K_vco,
// K_vco = kvco_count x 16 x 50 MHz / (2^8 x 0.4 V) = kvco_count x 7.8125 MHz/V
// (counts of clk_div at modulus 16 over 2^8 reference cycles, psel 2 less
// psel 0). Code c is passed when I exceeds the geometric mean of the
// currents of c and c+1, that is when 16 fcw > kvco_count x THRESHOLD(c),
// THRESHOLD(c) = 16 sqrt(I_c I_c+1) x 19.8 x 7.8125e6 x 2^24 / 4e9, or
// floor((16 fcw - 1) / kvco_count) >= THRESHOLD(c). The quotient is found
// by a serial divider in 34 cycles, well inside the band search's final
// precharge. Currents: 10 12 15 18 22 27 33 40 uA.
module ge_icp (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [28:0] fcw,
    input  logic [15:0] kvco_count,
    output logic [2:0]  icp,
    output logic        busy
);

    localparam int STEPS = 33;

    function automatic logic [32:0] threshold(input int c);
        case (c)
            0:       threshold = 33'd113717088;
            1:       threshold = 33'd139274421;
            2:       threshold = 33'd170575632;
            3:       threshold = 33'd206577349;
            4:       threshold = 33'd253004549;
            5:       threshold = 33'd309866024;
            default: threshold = 33'd377156914;
        endcase
    endfunction

    function automatic logic [2:0] code_of(input logic [32:0] quotient);
        logic [2:0] code;
        code = 3'd0;
        for (int c = 0; c < 7; c++)
            if (quotient >= threshold(c))
                code = 3'(c + 1);
        return code;
    endfunction

    // restoring division, one quotient bit a cycle
    logic [32:0] shifter;
    logic [15:0] divisor;
    logic [15:0] remainder;
    logic [16:0] trial;
    logic        fits;
    logic [5:0]  step;

    assign trial = {remainder, shifter[32]};
    assign fits  = trial >= {1'b0, divisor};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            shifter   <= '0;
            divisor   <= '0;
            remainder <= '0;
            step      <= '0;
            busy      <= 1'b0;
            icp       <= 3'd3;
        end else if (start) begin
            if (kvco_count == 16'd0) begin
                icp  <= 3'd7;
                busy <= 1'b0;
            end else begin
                shifter   <= {fcw, 4'd0} - 33'd1;
                divisor   <= kvco_count;
                remainder <= '0;
                step      <= 6'(STEPS);
                busy      <= 1'b1;
            end
        end else if (busy) begin
            remainder <= fits ? 16'(trial - {1'b0, divisor}) : trial[15:0];
            shifter   <= {shifter[31:0], fits};
            step      <= step - 6'd1;
            if (step == 6'd1) begin
                busy <= 1'b0;
                icp  <= code_of({shifter[31:0], fits});
            end
        end
    end

endmodule
