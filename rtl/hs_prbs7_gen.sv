// hs_prbs7_gen: PRBS7 (x^7 + x^6 + 1), eight bits a word clock, bit 0 of the word first in time.
//
// The same sequence and bit order as the project's Python measurements (halswing/measure.py, prbs7): from state S
// the sequence starts with S's seven bits MSB first, then a[k] = a[k-6] XOR a[k-7]; from 0x7F it is
// 1111111 0000001 0000011 ... r holds the next seven bits to send, r[i] = a[n+i].
module hs_prbs7_gen #(
    parameter logic [6:0] SEED = 7'h7F   // must not be 0
) (
    input  logic       clk,
    input  logic       rst,
    output logic [7:0] word
);
    localparam logic [6:0] R0 = {SEED[0], SEED[1], SEED[2], SEED[3], SEED[4], SEED[5], SEED[6]};

    logic [6:0]  r;
    logic [14:0] e;   // e[i] = a[n+i]

    // e from r by the recurrence, in a function: in an always_comb the loop reads the variable that it drives (e, or
    // one local to the block) before it drives its later bits, which Verilator's lint reports (ALWCOMBORDER).
    function automatic logic [14:0] expand(input logic [6:0] s);
        logic [14:0] a;
        a[6:0] = s;
        for (int k = 7; k < 15; k++) a[k] = a[k-6] ^ a[k-7];
        return a;
    endfunction

    assign e = expand(r);

    assign word = e[7:0];

    always_ff @(posedge clk) begin
        if (rst) r <= R0;
        else     r <= e[14:8];
    end
endmodule
