// Bench wrapper of halswing_top for the logic's cocotb benches (not synthesised): the two clocks from one process
// (clk 1 GHz, clk2 2 GHz, rising together; blocking assignments in one block, so no flop sees a clock race), and
// the analog side's word-wide handover to the Python harness, which runs once a word period on tick:
//   txcap  per bit i, txcap[8i +: 8]: the two 4-bit frames that txd carried in the last word period, bit 0 the
//          earliest in time (the serial order on the line);
//   rxw    per bit i, rxw[8i +: 8]: the next eight received bits, bit 0 the earliest, handed to rxd as two frames
//          (rxw[8i +: 4] first) on the next two clk2 edges.
// tick rises 750 ps into each word period, when every clocked value of the period is stable.
`timescale 1ps/1ps
module tb_top;
    reg          clk = 1'b0, clk2 = 1'b0, tick = 1'b0;
    reg          rst = 1'b1;
    reg  [127:0] tx_word = '0;
    wire [127:0] rx_word;
    wire [63:0]  txd;
    reg  [63:0]  rxd = '0;
    wire [191:0] dtc, drc;
    wire [23:0]  ctc, crc;
    wire [1:0]   enref_d, enref_c;
    reg  [1:0]   ck_mon = '0;
    reg  [7:0]   reg_addr = '0;
    reg  [15:0]  reg_wdata = '0;
    reg          reg_we = 1'b0;
    wire [15:0]  reg_rdata;
    reg  [127:0] rxw = '0;
    reg  [127:0] txcap = '0;

    always begin
        clk = 1'b1; clk2 = 1'b1; tick = 1'b0;
        #250;
        clk2 = 1'b0;
        #250;
        clk = 1'b0; clk2 = 1'b1;
        #250;
        clk2 = 1'b0; tick = 1'b1;
        #250;
    end

    integer i;
    always @(posedge clk2) begin
        for (i = 0; i < 16; i = i + 1) begin
            txcap[8*i +: 8] <= {txd[4*i +: 4], txcap[8*i+4 +: 4]};
            rxd[4*i +: 4]   <= clk ? rxw[8*i +: 4] : rxw[8*i+4 +: 4];
        end
    end

    halswing_top u_dut (
        .clk(clk), .clk2(clk2), .rst(rst), .tx_word(tx_word), .rx_word(rx_word), .txd(txd), .rxd(rxd),
        .dtc(dtc), .drc(drc), .ctc(ctc), .crc(crc), .enref_d(enref_d), .enref_c(enref_c), .ck_mon(ck_mon),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata));
endmodule
