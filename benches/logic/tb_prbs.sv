// Bench wrapper for the PRBS7 generator's bit order (not synthesised): hs_prbs7_gen (seed 0x7F, as bit 0 of the
// bus) through hs_serialiser, with the same clocks as tb_top. txcap holds the two frames of the last word period,
// bit 0 the earliest.
`timescale 1ps/1ps
module tb_prbs;
    reg        clk = 1'b0, clk2 = 1'b0, tick = 1'b0;
    reg        rst = 1'b1;
    wire [7:0] word;
    wire [3:0] txd;
    reg  [7:0] txcap = '0;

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

    always @(posedge clk2) txcap <= {txd, txcap[7:4]};

    hs_prbs7_gen #(.SEED(7'h7F)) u_gen (.clk(clk), .rst(rst), .word(word));
    hs_serialiser u_ser (.clk(clk), .clk2(clk2), .rst(rst), .word(word), .txd(txd));
endmodule
