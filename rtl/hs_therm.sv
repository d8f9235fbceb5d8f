// hs_therm: a trim code (0 to 12) to its 12-bit thermometer c0..c11.
// As on the blocks page and in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 5: code k
// sets c0..c(k-1) to 0 and the rest to 1. c0..c5 gate the n legs (1 = on), c6..c11 the p legs (0 = on), so code 0 is
// the strongest pull-down (lowest level or threshold) and code 12 the strongest pull-up. Codes 13 to 15 never occur
// (the sequencer and the register block keep every code in 0..12); they map as 12 would.
module hs_therm (
    input  logic [3:0]  code,
    output logic [11:0] c
);
    always_comb begin
        for (int i = 0; i < 12; i++) c[i] = (4'(i) >= code);
    end
endmodule
