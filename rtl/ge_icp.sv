// ============================================================================
// ge_icp.sv: pump current code from N and the counted K_vco
// ============================================================================
`timescale 1ns / 1ps

// The code whose current is nearest in ratio to
//   I = 20 uA x (200 MHz/V / 19.8) x N / K_vco,
// K_vco = kvco_count x 16 x 50 MHz / (2^8 x 0.4 V) = kvco_count x 7.8125 MHz/V
// (counts of clk_div at modulus 16 over 2^8 reference cycles, psel 2 less
// psel 0). Code c is passed when I exceeds the geometric mean of the
// currents of c and c+1, that is when 16 x fcw > kvco_count x THRESHOLD[c],
// THRESHOLD[c] = 16 x sqrt(I_c I_c+1) x 19.8 x 7.8125e6 x 2^24 / 4e9.
// Currents: 10 12 15 18 22 27 33 40 uA.
module ge_icp (
    input  logic [28:0] fcw,
    input  logic [15:0] kvco_count,
    output logic [2:0]  icp
);

    function automatic logic [31:0] threshold(input int c);
        case (c)
            0:       threshold = 32'd113717088;
            1:       threshold = 32'd139274421;
            2:       threshold = 32'd170575632;
            3:       threshold = 32'd206577349;
            4:       threshold = 32'd253004549;
            5:       threshold = 32'd309866024;
            default: threshold = 32'd377156914;
        endcase
    endfunction

    logic [47:0] scaled_fcw;

    assign scaled_fcw = {15'd0, fcw, 4'd0};

    always_comb begin
        icp = 3'd0;
        for (int c = 0; c < 7; c++)
            if (scaled_fcw > 48'(kvco_count) * 48'(threshold(c)))
                icp = 3'(c + 1);
    end

endmodule
