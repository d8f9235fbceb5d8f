// hs_serialiser: 8:4 serialiser, one word per 1 GHz word clock to two 4-bit frames at 2 GHz for the transistor
// quarter-rate 4:1 mux (tx_mux4: d0 drives the line first, then d1, d2, d3). Bit 0 of the word goes first:
// the first frame is word[3:0] (txd[0] = word[0]), the second word[7:4].
//
// clk2 is the 2 GHz clock from the same source as clk, its rising edges on clk's rising and falling edges. The
// clk2 side finds its half of the word period from a toggle flop t on clk: t2 follows t on every clk2 edge, so
// t != t2 on the clk2 edge in the middle of a word period (send word[3:0]) and t == t2 on the edge that coincides
// with clk's rising edge (send word[7:4] of the same word, which clk replaces on that same edge). This holds from
// any start state after one word period. Latency: the word is registered on clk, and its first frame leaves on the
// next clk2 edge, half a word period later.
module hs_serialiser (
    input  logic       clk,
    input  logic       clk2,
    input  logic       rst,    // synchronous, active high, held for several word periods
    input  logic [7:0] word,   // the word to send, bit 0 first
    output logic [3:0] txd     // the frame to tx_mux4, txd[0] first
);
    logic [7:0] w;
    logic       t, t2;

    always_ff @(posedge clk) begin
        if (rst) begin
            w <= '0;
            t <= 1'b0;
        end else begin
            w <= word;
            t <= ~t;
        end
    end

    always_ff @(posedge clk2) begin
        if (rst) begin
            t2  <= 1'b0;
            txd <= '0;
        end else begin
            t2  <= t;
            txd <= (t != t2) ? w[3:0] : w[7:4];
        end
    end
endmodule
