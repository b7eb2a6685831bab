// ============================================================================
// ge_handshake.sv: multi-bit crossing by request and acknowledge
// ============================================================================
`timescale 1ns / 1ps

// Two-phase (toggle) handshake, one source register and one destination
// register a bit:
//
//   source clock   hold <= d and req toggles, when the last request has been
//                  acknowledged (ack_sync == req); hold then stays unchanged
//                  until ack_sync equals req again
//   dest clock     req_meta, req_sync: two-flop synchroniser on req; when
//                  req_sync differs from ack, q <= hold and ack <= req_sync
//   source clock   ack_meta, ack_sync: two-flop synchroniser on ack
//
// hold is stable from two or more destination edges before the edge that
// loads q (req passes two destination flops after hold was written) until
// the acknowledge is back in the source domain, so q never takes a word
// being written. Every bit of q comes from one source edge: the word is a
// coherent snapshot.
//
// The handshake runs freely: a new word is taken as soon as the last one is
// acknowledged. A source that changes twice, or more, within one handshake
// is read once, at the next request: the last value wins and the values in
// between are never seen. A level held for one handshake period or longer
// always arrives; a shorter pulse may not.
//
// Timing, T_s and T_d the source and destination periods (edges in no fixed
// relation): q loads on the third destination edge after req toggles, 2 to
// 3 T_d later; ack is taken on the third source edge after it toggles, 2 to
// 3 T_s later, and that edge takes the next word. One handshake lasts 2 T_d
// + 2 T_s to 3 T_d + 3 T_s, and a change of d reaches q from 2 T_d (it came
// just before a request) to 6 T_d + 3 T_s (it just missed one) later.
//
// Resets. Each side has its own asynchronous reset; both sides start with
// req = ack = 0 and the reset word in hold and q. When one domain is reset
// while the other runs, the running side is told by a signal of its own
// clock and holds its side at the reset state too, so req and ack agree
// again when both run and no stale request survives:
//   src_clear  the destination domain is held in reset: req returns to 0,
//              hold keeps its word, no request is raised
//   dst_clear  the source domain is held in reset: q shows RESET_VALUE,
//              the synchroniser and ack return to 0
//
// Constraints for the flow: req -> req_meta and ack -> ack_meta are the
// synchronisers' first flops (false paths, or max delay of one destination
// period); hold -> q is a held multi-bit path (max delay of two destination
// periods, below the two-flop latency of req).
module ge_handshake #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    // source domain
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_clear,
    input  logic [WIDTH-1:0] d,

    // destination domain
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    input  logic             dst_clear,
    output logic [WIDTH-1:0] q
);

    logic             req;
    logic             ack;
    logic [WIDTH-1:0] hold;

    // ---------------------------------------------------------------- source
    logic ack_meta;
    logic ack_sync;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            req  <= 1'b0;
            hold <= RESET_VALUE;
        end else if (src_clear) begin
            req  <= 1'b0;
        end else if (ack_sync == req) begin
            req  <= !req;
            hold <= d;
        end
    end

    // ---------------------------------------------------------------- destination
    logic req_meta;
    logic req_sync;

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            ack      <= 1'b0;
            q        <= RESET_VALUE;
        end else if (dst_clear) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            ack      <= 1'b0;
            q        <= RESET_VALUE;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
            if (req_sync != ack) begin
                ack <= req_sync;
                q   <= hold;
            end
        end
    end

endmodule
