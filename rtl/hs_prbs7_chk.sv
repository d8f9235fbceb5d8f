// hs_prbs7_chk: self-synchronising PRBS7 checker (x^7 + x^6 + 1) with an error count.
//
// It predicts each received bit from the seven before it (b[j] = b[j-6] XOR b[j-7]), so it works on any eight
// consecutive bits a word clock, whatever the word boundary: the transmitter sweep needs no alignment. One wrong bit
// shows as up to three mispredictions (itself and the two it later feeds). A stream stuck at 0 predicts itself
// (0 = 0 XOR 0), so a word after which the last seven bits are all zero counts as an error too: PRBS7 never has seven
// zeros in a row. count is the number of words with an error while cnt_en, saturating at 255; clr clears it.
module hs_prbs7_chk (
    input  logic       clk,
    input  logic       rst,
    input  logic [7:0] raw,      // eight consecutive received bits, bit 0 the earliest
    input  logic       clr,
    input  logic       cnt_en,
    output logic       err_word, // this word has an error
    output logic [7:0] count
);
    logic [6:0]  h;   // h[i] = b[n-7+i], the last seven bits received
    logic [14:0] e;
    logic [7:0]  miss;

    always_comb begin
        e = {raw, h};
        for (int k = 0; k < 8; k++) miss[k] = e[k+7] ^ e[k+1] ^ e[k];
    end

    assign err_word = (|miss) | (e[14:8] == 7'd0);

    always_ff @(posedge clk) begin
        if (rst) begin
            h     <= '0;
            count <= '0;
        end else begin
            h <= e[14:8];
            if (clr)
                count <= '0;
            else if (cnt_en && err_word && count != 8'hFF)
                count <= count + 8'd1;
        end
    end
endmodule
