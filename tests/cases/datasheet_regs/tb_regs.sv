// tb_regs: reads every register address of halswing_top after reset, for tests/test_datasheet.py, which holds the
// datasheet's register map (scripts/datasheet.py, REGISTERS) to what this prints: one line "REG aa vvvv" (hex) an
// address 0x00..0xFF. The clocks run as halswing_top's header asks (clk2 rising on both edges of clk); rst is held
// for eight word clocks; the inputs are 0 and nothing is written.
`timescale 1ps/1ps
module tb_regs;
    logic clk = 1'b0, clk2 = 1'b0, rst = 1'b1;
    logic [127:0] tx_word = '0, rx_word;
    logic [63:0]  txd, rxd = '0;
    logic [191:0] dtc, drc;
    logic [23:0]  ctc, crc;
    logic [1:0]   enref_d, enref_c, ck_mon = '0;
    logic [7:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0, reg_rdata;
    logic         reg_we = 1'b0;

    always #500 clk = ~clk;
    always #250 clk2 = ~clk2;

    halswing_top dut (.clk(clk), .clk2(clk2), .rst(rst), .tx_word(tx_word), .rx_word(rx_word), .txd(txd),
                      .rxd(rxd), .dtc(dtc), .drc(drc), .ctc(ctc), .crc(crc), .enref_d(enref_d),
                      .enref_c(enref_c), .ck_mon(ck_mon), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                      .reg_we(reg_we), .reg_rdata(reg_rdata));

    initial begin
        repeat (8) @(posedge clk);
        #100 rst = 1'b0;
        repeat (2) @(posedge clk);
        for (int a = 0; a < 256; a++) begin
            #100 reg_addr = 8'(a);
            repeat (2) @(posedge clk);
            #100 $display("REG %02x %04x", a, reg_rdata);
        end
        $finish;
    end
endmodule
