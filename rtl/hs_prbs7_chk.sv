// hs_prbs7_chk: the lane's checker with an error count: a self-synchronising PRBS7 checker (x^7 + x^6 + 1), and
// the stress words' check.
//
// PRBS7 (mode 0): it predicts each received bit from the seven before it (b[j] = b[j-6] XOR b[j-7]), so it works on
// any eight consecutive bits a word clock, whatever the word boundary: the transmitter sweep needs no alignment. One
// wrong bit shows as up to three mispredictions (itself and the two it later feeds). A stream stuck at 0 predicts
// itself (0 = 0 XOR 0), so a word after which the last seven bits are all zero counts as an error too: PRBS7 never
// has seven zeros in a row.
// Stress words (modes 1 and 2, hs_lane's sources STRESS_A and STRESS_B): the transmitter sends one word over and
// over, 0x01 (an isolated 1 after seven 0s: mode 1) or 0xFE (an isolated 0 after seven 1s: mode 2), so the
// received stream has period 8 at any word boundary: a word is right when its bits 7:1 equal the previous word's
// bits 7:1 (h) and it holds exactly one 1 (mode 1) or exactly one 0 (mode 2); with the first condition the second
// also fixes bit 0. A stuck line (no 1, or no 0) and a misread isolated bit or neighbour both count. The stress
// words' flag is registered (st_err): a word's error counts one word clock after the word, so that the one-hot
// test and the compare do not lengthen the path from the deserialiser (clk2) to the count, the logic's slowest
// word-clock path ("Notes: the logic and its bench", section Pipeline). The word it moves past the count's window
// is the last of the check's CHECK_D words, and the first word it counts is the last sync word's, which carries
// the stress word already (the loop's latency lies inside the wait before it).
// count is the number of words with an error while cnt_en, saturating at 255; clr clears it.
module hs_prbs7_chk (
    input  logic       clk,
    input  logic       rst,
    input  logic [7:0] raw,      // eight consecutive received bits, bit 0 the earliest
    input  logic [1:0] mode,     // 0 PRBS7, 1 the word 0x01, 2 the word 0xFE (3 as 0)
    input  logic       clr,
    input  logic       cnt_en,
    output logic       err_word, // this word has an error
    output logic [7:0] count
);
    logic [6:0]  h;   // h[i] = b[n-7+i], the last seven bits received
    logic [14:0] e;
    logic [7:0]  miss;
    logic        prbs_err, repeat_ok, st_now, st_err;

    // exactly one bit set, as a tree of halves (no carry chain): exactly one in x = exactly one in one half and
    // none in the other
    function automatic logic exactly_one(input logic [7:0] x);
        logic [3:0] one2, zero2;
        logic [1:0] one4, zero4;
        for (int k = 0; k < 4; k++) begin
            one2[k]  = x[2*k] ^ x[2*k+1];
            zero2[k] = !(x[2*k] | x[2*k+1]);
        end
        for (int k = 0; k < 2; k++) begin
            one4[k]  = (one2[2*k] & zero2[2*k+1]) | (zero2[2*k] & one2[2*k+1]);
            zero4[k] = zero2[2*k] & zero2[2*k+1];
        end
        return (one4[0] & zero4[1]) | (zero4[0] & one4[1]);
    endfunction

    always_comb begin
        e = {raw, h};
        for (int k = 0; k < 8; k++) miss[k] = e[k+7] ^ e[k+1] ^ e[k];
    end

    assign prbs_err  = (|miss) | (e[14:8] == 7'd0);
    assign repeat_ok = (raw[7:1] == h);
    assign st_now    = !(repeat_ok && exactly_one((mode == 2'd2) ? ~raw : raw));   // this word's stress error
    assign err_word  = (mode == 2'd1 || mode == 2'd2) ? st_err : prbs_err;

    always_ff @(posedge clk) begin
        if (rst) begin
            h      <= '0;
            st_err <= 1'b0;
            count  <= '0;
        end else begin
            h      <= e[14:8];
            st_err <= st_now;
            if (clr)
                count <= '0;
            else if (cnt_en && err_word && count != 8'hFF)
                count <= count + 8'd1;
        end
    end
endmodule
