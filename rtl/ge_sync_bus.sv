// ============================================================================
// ge_sync_bus.sv: multi-bit crossing by agreeing samples
// ============================================================================
`timescale 1ns / 1ps

// The word is taken only when two successive synchronised samples agree, so
// a sample torn by a change near the clock edge is never passed on. The
// source must hold each value for two or more destination clock periods.
module ge_sync_bus #(
    parameter int         WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta   <= RESET_VALUE;
            first  <= RESET_VALUE;
            second <= RESET_VALUE;
            q      <= RESET_VALUE;
        end else begin
            meta   <= d;
            first  <= meta;
            second <= first;
            if (first == second)
                q <= second;
        end
    end

endmodule
