// hs_lane: the logic of one data bit, both ends: the transmit word's source, the 8:4 serialiser, the 4:8
// deserialiser with its bit-slip aligner, a PRBS7 generator and a self-synchronising checker.
//
// txsrc picks what the transmitter sends: HOLD (all zeros: the line quiet, for idle and reference mode and the
// receiver sweeps), CORE (the core's word, mission), PRBS (the transmitter sweeps), FRAME (the word alignment), or
// one of the stress words (written for the receiver centring's edge checks, which its stress check has replaced:
// hs_sequencer no longer drives txsrc 4 or 5): STRESS_A sends 0x01 (an isolated 1) on an even lane and 0xFE (an
// isolated 0) on an odd one, STRESS_B the other way round, so that each lane's neighbours send the opposite word,
// their edges against its own. The checker takes the mode that matches the lane's word (hs_prbs7_chk).
module hs_lane #(
    parameter logic [6:0] SEED = 7'h7F,
    parameter bit         ODD  = 1'b0    // the lane's index is odd (its stress word, above)
) (
    input  logic       clk,
    input  logic       clk2,
    input  logic       rst,
    input  logic [2:0] txsrc,        // 0 HOLD, 1 CORE, 2 PRBS, 3 FRAME, 4 STRESS_A, 5 STRESS_B
    input  logic [7:0] core_word,    // the core's word to send (mission)
    output logic [3:0] txd,
    input  logic [3:0] rxd,
    output logic [7:0] rx_word,      // the received word at the trained boundary
    output logic       lvl,          // the newest received bit (receiver reference sweep)
    input  logic       chk_clr,
    input  logic       chk_en,
    output logic [7:0] err_count,    // words with an error since chk_clr
    input  logic       align_start,
    input  logic       align_search,
    output logic       aligned,
    output logic [2:0] slip
);
    localparam logic [7:0] FRAME = 8'h0F;

    logic [7:0] prbs_word, tx_word, raw;
    logic       stress, isolated_one;
    logic [1:0] chk_mode;
    // The checker's per-word error flag: the lane reads only its count (err_count), so the flag drives nothing here.
    /* verilator lint_off UNUSEDSIGNAL */
    logic       err_word;
    /* verilator lint_on UNUSEDSIGNAL */

    hs_prbs7_gen #(.SEED(SEED)) u_gen (.clk(clk), .rst(rst), .word(prbs_word));

    // the stress word: an isolated 1 (0x01) or an isolated 0 (0xFE), by the source and the lane's parity
    assign stress       = (txsrc == 3'd4) || (txsrc == 3'd5);
    assign isolated_one = (txsrc == 3'd4) ^ ODD;
    assign chk_mode     = !stress ? 2'd0 : isolated_one ? 2'd1 : 2'd2;
    always_comb begin
        case (txsrc)
            3'd1:       tx_word = core_word;
            3'd2:       tx_word = prbs_word;
            3'd3:       tx_word = FRAME;
            3'd4, 3'd5: tx_word = isolated_one ? 8'h01 : 8'hFE;
            default:    tx_word = 8'h00;
        endcase
    end

    hs_serialiser u_ser (.clk(clk), .clk2(clk2), .rst(rst), .word(tx_word), .txd(txd));

    hs_deserialiser u_des (.clk(clk), .clk2(clk2), .rst(rst), .rxd(rxd), .slip(slip),
                           .raw(raw), .lvl(lvl), .word(rx_word));

    hs_prbs7_chk u_chk (.clk(clk), .rst(rst), .raw(raw), .mode(chk_mode), .clr(chk_clr), .cnt_en(chk_en),
                        .err_word(err_word), .count(err_count));

    hs_aligner #(.FRAME(FRAME), .NEED(4)) u_aln (.clk(clk), .rst(rst), .start(align_start), .search(align_search),
                                                 .word(rx_word), .slip(slip), .aligned(aligned));
endmodule
