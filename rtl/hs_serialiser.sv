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
    logic       rst_w;   // rst registered on clk: the reset of the clk2 flops

    // Why rst_w: rst comes to the block with its port budget of 20 % of the word clock and fans out to every flop;
    // a clk2 flop has only the half word period to the next clk2 edge for it, which at the kit's slow corner left
    // under 60 ps (placed, before repair). rst_w gives it from a local flop. After the reset the clk2 flops hold
    // the same values as with rst itself: on the last clk2 edge that rst_w still resets them (the word clock's edge
    // where rst is first seen low), t, t2 and w are all still at their reset values, so t2 <= t and
    // txd <= w[7:4] would give 0 as well. rst is held for at least four word clocks, so rst_w resets them too.
    always_ff @(posedge clk) begin
        rst_w <= rst;
        if (rst) begin
            w <= '0;
            t <= 1'b0;
        end else begin
            w <= word;
            t <= ~t;
        end
    end

    always_ff @(posedge clk2) begin
        if (rst_w) begin
            t2  <= 1'b0;
            txd <= '0;
        end else begin
            t2  <= t;
            txd <= (t != t2) ? w[3:0] : w[7:4];
        end
    end
endmodule
