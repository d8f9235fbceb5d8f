// hs_sync2: two-flop synchroniser onto the word clock, for a level that is not timed to it (the group's received
// clock level ck, brought to the logic as ck_mon for the clock receiver's reference sweep).
module hs_sync2 (
    input  logic clk,
    input  logic rst,
    input  logic d,
    output logic q
);
    logic m;
    always_ff @(posedge clk) begin
        if (rst) begin
            m <= 1'b0;
            q <= 1'b0;
        end else begin
            m <= d;
            q <= m;
        end
    end
endmodule
