// hs_aligner: word-boundary search by bit slip against the framing word.
//
// During the last training step the far side sends FRAME on every word. FRAME = 8'h0F (bits 0..3 ones, 4..7 zeros):
// its eight rotations are all different, so exactly one slip of a repeated FRAME stream reads FRAME. From start the
// search reads the deserialiser's registered word; on a mismatch it moves slip on by one and skips the next word
// (still taken at the old slip). NEED words in a row equal to FRAME set aligned, and slip stays there through
// mission, idle and reference modes until the next training. The sequencer bounds the search with its time-out.
module hs_aligner #(
    parameter logic [7:0] FRAME = 8'h0F,
    parameter int         NEED  = 4
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,   // pulse: restart the search at slip 0
    input  logic       search,  // level: the search runs while high
    input  logic [7:0] word,    // the deserialiser's registered word at the present slip
    output logic [2:0] slip,
    output logic       aligned
);
    logic [2:0] hits;
    logic       skip;

    always_ff @(posedge clk) begin
        if (rst) begin
            slip    <= '0;
            aligned <= 1'b0;
            hits    <= '0;
            skip    <= 1'b0;
        end else if (start) begin
            slip    <= '0;
            aligned <= 1'b0;
            hits    <= '0;
            skip    <= 1'b1;
        end else if (search && !aligned) begin
            if (skip) begin
                skip <= 1'b0;
            end else if (word == FRAME) begin
                if (hits == 3'(NEED - 1)) aligned <= 1'b1;
                else                      hits    <= hits + 3'd1;
            end else begin
                hits <= '0;
                slip <= slip + 3'd1;
                skip <= 1'b1;
            end
        end
    end
endmodule
