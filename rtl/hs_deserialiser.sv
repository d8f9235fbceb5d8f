// hs_deserialiser: 4:8 deserialiser with word alignment by bit slip.
//
// The two receive demultiplexers hand four bits a 2 GHz cycle (rxd[0] the earliest in time). The receive divider
// starts in either phase and the path has its own latency, so the word boundary sits at an unknown bit of the
// stream: the frames arrive rotated by an unknown count of bits. The frames shift into sr (16 bits, time order: bit 0
// the oldest, bit 15 the newest), two frames a word period, so any eight consecutive bits sr[slip +: 8] taken on the
// word clock are a word at that boundary, with the serial order kept (word bit 0 = the earliest bit). hs_aligner sets
// slip (0 to 7) by searching for the framing word that the far side sends during training.
//
// The receive side's 2 GHz clock (rxck2, from the forwarded clock through rx_div2) is mesochronous with the word
// clock; in this one-top model of the two chiplets both come from one source and the frames are taken on clk2.
// The slip absorbs a whole-bit offset only: on an edge between rxd's four changes a frame takes bits of two, which
// no slip undoes, so on a chip sr is clocked by rxck2 (the datasheet, "Pins").
//
// raw (the newest eight bits) feeds the self-synchronising PRBS7 checker, which needs no word boundary; lvl (the
// newest bit, registered on the word clock) is what the receiver's reference sweep reads. sr has no reset: it fills
// from rxd within two word periods, well inside the reset, and the registered word and lvl have one.
// Why lvl is registered here: sr[15] is launched on a clk2 edge half a word period before the word clock's edge,
// and the sequencer's reading of it (its vote, the sweep's end and the step change that fans out to most of its
// registers) does not fit in that half period at the kit's slow corner. On clk the reading gets a whole word
// period; the sweep's reading comes one word clock later, inside its wait for the loop's latency (RX_WAIT).
module hs_deserialiser (
    input  logic       clk,
    input  logic       clk2,
    input  logic       rst,
    input  logic [3:0] rxd,
    input  logic [2:0] slip,
    output logic [7:0] raw,
    output logic       lvl,
    output logic [7:0] word
);
    logic [15:0] sr;

    always_ff @(posedge clk2) sr <= {rxd, sr[15:4]};

    assign raw = sr[15:8];

    always_ff @(posedge clk) begin
        if (rst) begin
            word <= '0;
            lvl  <= 1'b0;
        end else begin
            word <= sr[{1'b0, slip} +: 8];   // slip (0..7) widened to sr's 4-bit index
            lvl  <= sr[15];
        end
    end
endmodule
