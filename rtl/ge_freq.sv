// ============================================================================
// ge_freq.sv: clk_div cycles in a window of reference cycles
// ============================================================================
`timescale 1ns / 1ps

module ge_freq #(
    parameter int COUNT_BITS = 16
) (
    input  logic                  clk_ref,
    input  logic                  ref_rst_n,
    input  logic                  clk_div,
    input  logic                  div_rst_n,
    input  logic [3:0]            window_log2,
    input  logic                  restart,
    output logic [COUNT_BITS-1:0] count,
    output logic                  done,
    output logic                  slip
);

    // divided-clock counter, Gray coded
    logic [COUNT_BITS-1:0] div_binary;
    logic [COUNT_BITS-1:0] div_next;
    logic [COUNT_BITS-1:0] div_gray;

    assign div_next = div_binary + 1'b1;

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end
    end

    // Gray word into clk_ref
    // One bit changes per clk_div edge, so every sample is a count that
    // really occurred, however many edges pass between samples. The first
    // flop samples on clk_ref's falling edge, half a period from the rising
    // edge that the PFD aligns the divider's edge to in lock: the count then
    // steps by exactly one a reference cycle while the divider's edge lies
    // within half a reference period of its reference edge (the slip check
    // below), and the flop has half a period (10 ns) to settle before the
    // second takes it.
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] sampled;

    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_meta <= '0;
        else
            gray_meta <= div_gray;
    end

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;
    end

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary = gray;
        for (int shift = 1; shift < COUNT_BITS; shift = shift * 2)
            binary = binary ^ (binary >> shift);
        return binary;
    endfunction

    assign sampled = gray_to_binary(gray_sync);

    // cycle slip: a reference cycle whose count did not step by one, that is
    // a divider edge more than half a reference period from its reference
    // edge (two bits suffice: a step of 0, 2 or 3 differs from 1 modulo 4)
    logic [1:0] sampled_last;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            sampled_last <= '0;
        else
            sampled_last <= sampled[1:0];
    end

    assign slip = (sampled[1:0] - sampled_last != 2'd1);

    // window of 2^window_log2 reference cycles
    logic [15:0]           cycles;
    logic [15:0]           last_cycle;
    logic [COUNT_BITS-1:0] base;

    assign last_cycle = (16'd1 << window_log2) - 16'd1;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycles <= '0;
            base   <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else if (restart) begin
            cycles <= '0;
            base   <= sampled;
            done   <= 1'b0;
        end else if (cycles == last_cycle) begin
            cycles <= '0;
            base   <= sampled;
            count  <= sampled - base;
            done   <= 1'b1;
        end else begin
            cycles <= cycles + 16'd1;
            done   <= 1'b0;
        end
    end

endmodule
