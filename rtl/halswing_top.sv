// halswing_top: the logic of the 16-bit bus, both chiplets' ends, on the 1 GHz word clock (clk) and its 2 GHz
// companion (clk2, same source, rising edges on both edges of clk) for the 8:4 serialisers and 4:8 deserialisers.
// Two groups of eight bits (group g = bits 8g..8g+7), each with its forwarded clock.
//
// Per bit i: tx_word[8i +: 8] the core's word in, rx_word[8i +: 8] the word returned; txd[4i +: 4] to the transmit
// slice's tx_mux4 (txd0..3, 2 GHz) and rxd[4i +: 4] from the receive slice's two demuxes (rxd0..3, 2 GHz); the
// thermometer codes dtc[12i +: 12] (tx_drive c0..c11) and drc[12i +: 12] (rx_amp c0..c11). Per group g: ctc[12g +: 12]
// and crc[12g +: 12] the clock path's codes, enref_d[g] the data transmitters' reference mode (tx_keeper enref),
// enref_c[g] the clock transmitter's, ck_mon[g] the received clock level ck (not timed to clk; synchronised here).
// rst is synchronous and active high: hold it for at least four word clocks with both clocks running.
// Every output is a register or a function of registers, all reset, except rx_word's source (sr in
// hs_deserialiser), which fills from rxd during the reset.
// What was run on it: bench logic (benches/logic.py: cocotb on Icarus 13, the loops closed around the model's Bus;
// its reset test reads all 644 output bits) and Yosys's read_slang and synth (20017 generic cells, 3753 of them
// flops, with RXC's stress check in place of its edge checks; 21030 and 3621 with the edge checks and CKC's second
// sweep; 17986 and 3414 before them, 21465 and 3077 with the
// receiver centring RXC before the window walk; 19098 and 2772 before RXC, 12693 and 2109 before DTX2's margin
// checks, about 11.7k before the DTX1 clock retry, and mapped in a scratch run then onto the asap7 RVT TT cells about
// 11.1k cells and 1450 um2 with 2091 flops: that mapping was not rerun since). The kit's stock OpenROAD
// flow (asap7, SLVT, synthesis on the SS Liberty) in scratch runs through the clock tree, timed at the slow corner:
// every setup slack at least +75 ps at synthesis and +85 ps at placement before repair, +69 ps after the tree and
// its hold repair ("Notes: the logic and its bench", section Pipeline). Not run here: routing, the final timing.
module halswing_top (
    input  logic         clk,
    input  logic         clk2,
    input  logic         rst,
    input  logic [127:0] tx_word,
    output logic [127:0] rx_word,
    output logic [63:0]  txd,
    input  logic [63:0]  rxd,
    output logic [191:0] dtc,
    output logic [191:0] drc,
    output logic [23:0]  ctc,
    output logic [23:0]  crc,
    output logic [1:0]   enref_d,
    output logic [1:0]   enref_c,
    input  logic [1:0]   ck_mon,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata
);
    logic [2:0]        txsrc;
    logic [1:0]        ckm;
    logic              chk_clr, chk_en, align_start, align_search;
    logic [15:0]       lvl, aligned;
    logic [15:0][7:0]  err_counts;
    logic [15:0][2:0]  slip;
    logic [17:0][3:0]  tx_code, rx_code, win_lo, win_hi, force_tx, force_rx;
    logic [17:0][12:0] err;
    logic [17:0]       rx_fail, tx_fail, force_en;
    logic [15:0]       to_mask, train_cycles;
    logic              busy, done, fail, timed_out, start;
    logic [3:0]        step, to_step;
    logic [1:0]        mode;
    logic [1:0][3:0]   ck_try, ck_dtx1;
    logic [15:0][1:0]  m_level;
    logic [15:0][3:0]  m_lo, m_hi, rw_lo, rw_hi, rx_pre;
    logic [15:0]       rc_fail, rw_found;
    logic [1:0][3:0]   cw_lo, cw_hi, ck_pre;
    logic [1:0]        cw_found, cc_fail;
    logic [15:0][3:0]  tw_lo, tw_hi;
    logic [15:0][4:0]  ts_best;
    logic [1:0][3:0]   c2_lo, c2_hi, ck_tx0;
    logic [1:0]        c2_found, c2_ran, c2_up, c2_kept;

    // Start codes: every transmitter starts (and a line with no passing code falls back) at code 8, the code whose
    // settled level lies nearest vdd/2 with the present tx_drive (scratch runs of the lumped line on its
    // transistors: within 0 to +3 mV of vdd/2 at ss and tt, +19 mV at ff); the thermometer's middle code 6 lies 8 to
    // 25 mV below it. The receivers reset to code 6, their threshold nearest vmid.
    localparam logic [3:0] TX_START = 4'd8;
    localparam logic [3:0] RX_START = 4'd6;

    for (genvar i = 0; i < 16; i++) begin : g_lane
        hs_lane #(.SEED(7'(127 - 5 * i)), .ODD(1'(i % 2))) u_lane (
            .clk(clk), .clk2(clk2), .rst(rst), .txsrc(txsrc), .core_word(tx_word[8*i +: 8]),
            .txd(txd[4*i +: 4]), .rxd(rxd[4*i +: 4]), .rx_word(rx_word[8*i +: 8]), .lvl(lvl[i]),
            .chk_clr(chk_clr), .chk_en(chk_en), .err_count(err_counts[i]),
            .align_start(align_start), .align_search(align_search), .aligned(aligned[i]), .slip(slip[i]));
    end

    for (genvar g = 0; g < 2; g++) begin : g_ckmon
        hs_sync2 u_sync (.clk(clk), .rst(rst), .d(ck_mon[g]), .q(ckm[g]));
    end

    hs_sequencer #(.TX_START(TX_START), .RX_START(RX_START)) u_seq (
        .clk(clk), .rst(rst), .start(start), .mode(mode), .lvl(lvl), .ckm(ckm), .err_counts(err_counts),
        .aligned(aligned), .txsrc(txsrc), .enref_d(enref_d), .enref_c(enref_c), .chk_clr(chk_clr),
        .chk_en(chk_en), .align_start(align_start), .align_search(align_search), .tx_code(tx_code),
        .rx_code(rx_code), .win_lo(win_lo), .win_hi(win_hi), .err(err), .rx_fail(rx_fail), .tx_fail(tx_fail),
        .to_mask(to_mask), .busy(busy), .done(done), .fail(fail), .timed_out(timed_out), .step(step),
        .to_step(to_step), .train_cycles(train_cycles), .ck_try(ck_try), .ck_dtx1(ck_dtx1),
        .m_level(m_level), .m_lo(m_lo), .m_hi(m_hi), .rw_lo(rw_lo), .rw_hi(rw_hi), .rw_found(rw_found),
        .rx_pre(rx_pre), .rc_fail(rc_fail), .cw_lo(cw_lo), .cw_hi(cw_hi), .cw_found(cw_found),
        .ck_pre(ck_pre), .cc_fail(cc_fail), .tw_lo(tw_lo), .tw_hi(tw_hi), .ts_best(ts_best),
        .c2_lo(c2_lo), .c2_hi(c2_hi), .c2_found(c2_found), .c2_ran(c2_ran), .c2_up(c2_up), .c2_kept(c2_kept),
        .ck_tx0(ck_tx0));

    hs_regs #(.TX_START(TX_START), .RX_START(RX_START)) u_regs (
        .clk(clk), .rst(rst), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .start(start), .mode(mode), .force_en(force_en), .force_tx(force_tx), .force_rx(force_rx),
        .busy(busy), .done(done), .fail(fail), .timed_out(timed_out), .step(step), .to_step(to_step),
        .rx_fail(rx_fail), .tx_fail(tx_fail), .to_mask(to_mask), .train_cycles(train_cycles),
        .aligned(aligned), .tx_code(tx_code), .rx_code(rx_code), .win_lo(win_lo), .win_hi(win_hi),
        .err(err), .slip(slip), .ck_try(ck_try), .ck_dtx1(ck_dtx1), .m_level(m_level), .m_lo(m_lo), .m_hi(m_hi),
        .rw_lo(rw_lo), .rw_hi(rw_hi), .rw_found(rw_found), .rx_pre(rx_pre), .rc_fail(rc_fail),
        .cw_lo(cw_lo), .cw_hi(cw_hi), .cw_found(cw_found), .ck_pre(ck_pre), .cc_fail(cc_fail),
        .tw_lo(tw_lo), .tw_hi(tw_hi), .ts_best(ts_best), .c2_lo(c2_lo), .c2_hi(c2_hi),
        .c2_found(c2_found), .c2_ran(c2_ran), .c2_up(c2_up), .c2_kept(c2_kept), .ck_tx0(ck_tx0));

    // the codes the slices see: forced, or as trained (or as being swept)
    for (genvar i = 0; i < 18; i++) begin : g_codes
        logic [3:0] tc, rc;
        assign tc = force_en[i] ? force_tx[i] : tx_code[i];
        assign rc = force_en[i] ? force_rx[i] : rx_code[i];
        if (i < 16) begin : g_data
            hs_therm u_tt (.code(tc), .c(dtc[12*i +: 12]));
            hs_therm u_tr (.code(rc), .c(drc[12*i +: 12]));
        end else begin : g_clock
            hs_therm u_tt (.code(tc), .c(ctc[12*(i-16) +: 12]));
            hs_therm u_tr (.code(rc), .c(crc[12*(i-16) +: 12]));
        end
    end
endmodule
