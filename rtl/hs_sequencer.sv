// hs_sequencer: training of the 16-bit bus (two groups of eight bits, each with its forwarded clock), after
// "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 5, and the mission, reference and idle
// modes. Lines 0..15 are the data bits (group g = line / 8), lines 16 and 17 the two groups' forwarded clocks.
// It holds each line's training state: its codes, its error register, its window and its fail bits; the register
// block reads them.
//
// Steps, all lines of a step in lockstep on one shared code:
//   1 CRX   clock receivers' reference sweep. The clock transmitters are in reference mode (enref = 1: the line at
//           vmid, its clock still), so the clock receiver's output cannot be read through the data flops, whose
//           clock it is: each group's received clock level ck comes to the logic as ck_mon through a two-flop
//           synchroniser (hs_sync2), and that is what this step reads. The data transmitters are in reference mode
//           too, so the data lines stay quiet.
//   2 DRX   data receivers' reference sweep: data transmitters in reference mode (enref = 1, data held still), the
//           clock transmitters in mission mode so that the forwarded clock runs and the data flops sample; the
//           output is read from the deserialised stream.
//           Each code's reading is the majority of its last seven words' readings (a receiver whose threshold lies
//           within its noise of vmid reads either way, word by word).
//           Order: the clocks first, so that the data flops are clocked by a receiver already trimmed when the
//           data receivers are read.
//           Polarity: this slice's receive path is non-inverting (rx_amp inverts, rx_restore inverts back), and code
//           0 is the lowest threshold, code 12 the highest. With the line at vmid the output is 1 at low codes
//           (threshold below vmid) and 0 at high codes. So each receiver sweeps from code 12 downwards, monotonic,
//           and stops at the first code whose output is 1: the highest code whose threshold lies below vmid (the
//           paper's "as RXOUT transitions high"). A line whose output is 1 already at code 12, or still 0 at code
//           0, never turns: its rx fail bit is set and its code goes back to the reset code 6.
//   3 DTX1  data transmitters' sweep, codes 0 to 12, the clocks at their reset transmitter code 6: per code a
//           settle wait (SETTLE word clocks, at least five of the line's ~10 ns time constant plus the loop's
//           latency), SYNC words to load the self-synchronising checker, then up to CHECK_D words counted; the
//           check of a code ends early once every line of the sweep has an error (a failing code shows in a word
//           or two, so the time goes to the codes that pass). A code with any
//           error word sets its bit of the line's 13-bit error register (1 = errors, as in the paper). The kept code
//           is the middle of the widest run of passing codes (the first such run on a tie); in a run of an even
//           count the two middle codes are equally far from the failing codes, and the one nearer code 6 (the trim
//           range's middle, where the legs balance) is kept; none
//           passing sets the tx fail bit and leaves code 6.
//   4 CTX   forwarded clocks' transmitter sweep, codes 0 to 12, the same settle and check, a clock code passing when
//           all eight bits of its group are error-free at their codes of step 3. Its check is longer, CHECK_C words
//           (8 x 2048 bits a group at 256): a clock level off by a code skews the sampling instants of all eight
//           bits and can leave error rates of 1e-4 to 1e-6 (a scratch run of the model's statistical eye on
//           tests/cases/params_tt.json put group 1's clock code 5 there), which a check of 256 bits a bit mostly
//           passes; the early end keeps the failing codes
//           short. No check of this length sees a rate of 1e-6 reliably: the kept code is the window's middle.
//   5 DTX2  the data transmitters' sweep again, with the clocks' trained codes: this is what the data codes keep.
//           Order: the data window needs a clock level that samples well and the clock's window needs data codes
//           that pass; one pass at the clock's reset code, the clock's sweep, then the data again breaks the loop.
//   6 ALIGN the far side sends the framing word; each line's hs_aligner searches its bit slip (after FLUSH words for
//           the loop's latency). Every data line must align: a line that never does (its receiver never answers)
//           sets its bit in to_mask and timed_out.
//   7 FIN   done; fail if any fail bit is set.
// Each step has a time-out: a cycle counter from the step's start against the step's own bound. The sweeps have a
// fixed length and stay inside it; a step that outlasts it (the alignment, by design the one step that waits on
// the far side) sets timed_out and to_step and ends training.
//
// Modes when not training (mode register): 0 mission (the core's words, trained codes), 1 reference (enref = 1 on
// the data transmitters, data held still, the clocks running, codes held), 2 idle (data held still: the line quiet,
// trained codes and word boundaries held, so mission resumes without retraining); 3 acts as idle.
module hs_sequencer #(
    parameter int RX_WAIT  = 20,   // word clocks per receiver code: the loop's latency, then VOTES reads
    parameter int SETTLE   = 64,   // word clocks after a transmitter code change before its check
    parameter int SYNC     = 2,    // words that load the checker
    parameter int CHECK_D  = 32,   // words checked per code, data sweeps
    parameter int CHECK_C  = 256,  // words checked per code, clock sweep
    parameter int FLUSH    = 16,   // word clocks for the framing word to arrive before the search
    parameter int ALIGN_TO = 256   // word clocks the slip search may take
) (
    input  logic              clk,
    input  logic              rst,
    input  logic              start,          // pulse from the register block
    input  logic [1:0]        mode,
    input  logic [15:0]       lvl,            // data receivers' newest bits
    input  logic [1:0]        ckm,            // groups' received clock levels, synchronised
    input  logic [15:0][7:0]  err_counts,     // data lines' checker counts
    input  logic [15:0]       aligned,
    output logic [1:0]        txsrc,          // to every data lane: 0 HOLD, 1 CORE, 2 PRBS, 3 FRAME
    output logic [1:0]        enref_d,        // per group: data transmitters in reference mode
    output logic [1:0]        enref_c,        // per group: clock transmitter in reference mode
    output logic              chk_clr,
    output logic              chk_en,
    output logic              align_start,
    output logic              align_search,
    output logic [17:0][3:0]  tx_code,        // trained (or, while sweeping, present) transmitter codes
    output logic [17:0][3:0]  rx_code,        // receiver codes
    output logic [17:0][3:0]  win_lo,         // widest error-free window of the last transmitter sweep
    output logic [17:0][3:0]  win_hi,
    output logic [17:0][12:0] err,            // error registers: bit k = code k had errors
    output logic [17:0]       rx_fail,        // receiver sweep never turned
    output logic [17:0]       tx_fail,        // no transmitter code passed
    output logic [15:0]       to_mask,        // lines whose word alignment timed out
    output logic              busy,
    output logic              done,
    output logic              fail,
    output logic              timed_out,
    output logic [2:0]        step,
    output logic [2:0]        to_step,
    output logic [15:0]       train_cycles
);
    localparam logic [2:0] S_IDLE = 3'd0, S_CRX = 3'd1, S_DRX = 3'd2, S_DTX1 = 3'd3,
                           S_CTX = 3'd4, S_DTX2 = 3'd5, S_ALIGN = 3'd6, S_FIN = 3'd7;
    localparam int LIM_RX = 13 * RX_WAIT + 4;
    localparam int LIM_TX = 13 * (SETTLE + SYNC + CHECK_D + 1) + 4;
    localparam int LIM_CK = 13 * (SETTLE + SYNC + CHECK_C + 1) + 4;
    localparam int LIM_AL = FLUSH + 2 + ALIGN_TO;
    localparam int T_CLR  = SETTLE + SYNC;            // checker cleared while cyc < T_CLR
    localparam int T_EVAL_D = SETTLE + SYNC + CHECK_D;  // code judged at cyc == T_EVAL (or earlier: all failed)
    localparam int T_EVAL_C = SETTLE + SYNC + CHECK_C;
    localparam logic [3:0] RESET_CODE = 4'd6;

    logic [2:0]  state, nstate;
    logic        adv;
    logic [15:0] cyc, wd;
    logic [3:0]  cur;
    logic [17:0] found, have, in_run;
    logic [17:0][3:0] run_start;

    logic [15:0] t_eval;
    assign t_eval = (state == S_CTX) ? 16'(T_EVAL_C) : 16'(T_EVAL_D);

    // which lines the present step sweeps
    logic [17:0] set_rx, set_tx;
    assign set_rx = (state == S_CRX) ? 18'h30000 : (state == S_DRX) ? 18'h0FFFF : 18'h0;
    assign set_tx = (state == S_CTX) ? 18'h30000 :
                    (state == S_DTX1 || state == S_DTX2) ? 18'h0FFFF : 18'h0;

    localparam int VOTES = 7;
    logic [17:0][2:0] votes;   // readings of 1 among the present code's last words
    logic rx_step, tx_step, rx_sample, rx_vote, tx_eval, wd_trip, all_aligned, all_failed;
    assign rx_step   = (state == S_CRX) || (state == S_DRX);
    assign tx_step   = (state == S_DTX1) || (state == S_CTX) || (state == S_DTX2);
    assign rx_sample = rx_step && (cyc == 16'(RX_WAIT - 1));
    assign rx_vote   = rx_step && (cyc >= 16'(RX_WAIT - VOTES));
    assign tx_eval   = tx_step && ((cyc == t_eval) || (cyc > 16'(T_CLR) && all_failed));
    assign all_aligned = &aligned;

    always_comb begin
        case (state)
            S_CRX, S_DRX:         wd_trip = (wd >= 16'(LIM_RX));
            S_DTX1, S_DTX2:       wd_trip = (wd >= 16'(LIM_TX));
            S_CTX:                wd_trip = (wd >= 16'(LIM_CK));
            S_ALIGN:              wd_trip = (wd >= 16'(LIM_AL));
            default:              wd_trip = 1'b0;
        endcase
    end

    // each line's reading in a receiver sweep, and its pass in a transmitter sweep
    logic [17:0] rnow, rbit, pass, nfound;
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            rnow[i] = lvl[i];
            pass[i] = (err_counts[i] == 8'd0);
        end
        for (int g = 0; g < 2; g++) begin
            rnow[16+g] = ckm[g];
            pass[16+g] = 1'b1;
            for (int j = 0; j < 8; j++) pass[16+g] = pass[16+g] & (err_counts[8*g+j] == 8'd0);
        end
        for (int i = 0; i < 18; i++) rbit[i] = ((votes[i] + 3'(rnow[i])) >= 3'd4);   // majority of seven
        nfound = found | (set_rx & rbit);
        all_failed = &(~pass | ~set_tx);
    end

    // window tracking: the run of passing codes that the present code extends or ends
    logic [17:0][3:0] nlo, nhi, rstart;
    logic [17:0]      nhave;
    logic [17:0][3:0] mid;
    always_comb begin
        logic [3:0] half;
        logic       odd;
        for (int i = 0; i < 18; i++) begin
            rstart[i] = in_run[i] ? run_start[i] : cur;
            nlo[i]    = win_lo[i];
            nhi[i]    = win_hi[i];
            nhave[i]  = have[i];
            if (pass[i] && (!have[i] || (cur - rstart[i]) > (win_hi[i] - win_lo[i]))) begin
                nlo[i]   = rstart[i];
                nhi[i]   = cur;
                nhave[i] = 1'b1;
            end
            // the middle; of two middle codes the one nearer code 6
            half    = 4'(({1'b0, nlo[i]} + {1'b0, nhi[i]}) >> 1);
            odd     = ((nlo[i] ^ nhi[i]) & 4'd1) != 4'd0;
            mid[i]  = half + 4'((odd && half < 4'd6) ? 1 : 0);
        end
    end

    // next step
    always_comb begin
        nstate = state;
        case (state)
            S_IDLE:  if (start) nstate = S_CRX;
            S_CRX:   if (rx_sample && (cur == 4'd0 || &(nfound | ~set_rx))) nstate = S_DRX;
            S_DRX:   if (rx_sample && (cur == 4'd0 || &(nfound | ~set_rx))) nstate = S_DTX1;
            S_DTX1:  if (tx_eval && cur == 4'd12) nstate = S_CTX;
            S_CTX:   if (tx_eval && cur == 4'd12) nstate = S_DTX2;
            S_DTX2:  if (tx_eval && cur == 4'd12) nstate = S_ALIGN;
            S_ALIGN: if (cyc > 16'(FLUSH + 1) && all_aligned) nstate = S_FIN;
            default: nstate = S_IDLE;   // S_FIN
        endcase
        if (wd_trip) nstate = S_FIN;
    end
    assign adv = (nstate != state);

    // step, counters, flags
    always_ff @(posedge clk) begin
        if (rst) begin
            state        <= S_IDLE;
            cyc          <= '0;
            wd           <= '0;
            cur          <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            timed_out    <= 1'b0;
            to_step      <= '0;
            to_mask      <= '0;
            train_cycles <= '0;
        end else begin
            state <= nstate;
            if (adv) begin
                cyc <= '0;
                wd  <= '0;
                cur <= (nstate == S_CRX || nstate == S_DRX) ? 4'd12 : 4'd0;
            end else begin
                wd <= wd + 16'd1;
                if (rx_sample) begin
                    cyc <= '0;
                    cur <= cur - 4'd1;
                end else if (tx_eval) begin
                    cyc <= '0;
                    cur <= cur + 4'd1;
                end else begin
                    cyc <= cyc + 16'd1;
                end
            end
            if (busy && train_cycles != 16'hFFFF) train_cycles <= train_cycles + 16'd1;
            if (state == S_IDLE && start) begin
                busy         <= 1'b1;
                done         <= 1'b0;
                fail         <= 1'b0;
                timed_out    <= 1'b0;
                to_step      <= '0;
                to_mask      <= '0;
                train_cycles <= '0;
            end
            if (wd_trip) begin
                timed_out <= 1'b1;
                to_step   <= state;
                if (state == S_ALIGN) to_mask <= ~aligned;
            end
            if (state == S_FIN) begin
                busy <= 1'b0;
                done <= 1'b1;
                fail <= |(rx_fail | tx_fail);
            end
        end
    end

    // per-line training state
    always_ff @(posedge clk) begin
        if (rst) begin
            for (int i = 0; i < 18; i++) begin
                tx_code[i]   <= RESET_CODE;
                rx_code[i]   <= RESET_CODE;
                win_lo[i]    <= '0;
                win_hi[i]    <= '0;
                run_start[i] <= '0;
                err[i]       <= '0;
            end
            found   <= '0;
            have    <= '0;
            in_run  <= '0;
            rx_fail <= '0;
            tx_fail <= '0;
        end else begin
            // A code's reading or check, the step's last one included (the step may end on the same edge).
            if (rx_sample) begin
                for (int i = 0; i < 18; i++) begin
                    if (set_rx[i] && !found[i]) begin
                        if (rbit[i] && cur != 4'd12) begin
                            found[i] <= 1'b1;            // turned: keep this code
                        end else if (rbit[i] || cur == 4'd0) begin
                            found[i]   <= 1'b1;          // 1 at code 12 or 0 at code 0: never turns
                            rx_fail[i] <= 1'b1;
                            rx_code[i] <= RESET_CODE;
                        end else begin
                            rx_code[i] <= cur - 4'd1;
                        end
                    end
                end
            end
            if (tx_eval) begin
                for (int i = 0; i < 18; i++) begin
                    if (set_tx[i]) begin
                        err[i]       <= err[i] | ({12'd0, ~pass[i]} << cur);   // cleared at the step's start
                        in_run[i]    <= pass[i];
                        run_start[i] <= rstart[i];
                        have[i]      <= nhave[i];
                        win_lo[i]    <= nlo[i];
                        win_hi[i]    <= nhi[i];
                        if (cur == 4'd12) begin
                            tx_code[i] <= nhave[i] ? mid[i] : RESET_CODE;
                            tx_fail[i] <= ~nhave[i];
                        end else begin
                            tx_code[i] <= cur + 4'd1;
                        end
                    end
                end
            end
            // The next step's lines start (they are never the lines of the step that ends).
            if (adv && state == S_IDLE) begin   // a new training run
                rx_fail <= '0;
                tx_fail <= '0;
            end
            if (adv) for (int i = 0; i < 18; i++) begin
                if ((nstate == S_CRX && i >= 16) || (nstate == S_DRX && i < 16)) begin
                    rx_code[i] <= 4'd12;
                    found[i]   <= 1'b0;
                end
                if (((nstate == S_DTX1 || nstate == S_DTX2) && i < 16) || (nstate == S_CTX && i >= 16)) begin
                    tx_code[i] <= 4'd0;
                    err[i]     <= '0;
                    win_lo[i]  <= '0;
                    win_hi[i]  <= '0;
                    have[i]    <= 1'b0;
                    in_run[i]  <= 1'b0;
                    tx_fail[i] <= 1'b0;
                end
            end
        end
    end

    always_ff @(posedge clk) begin
        for (int i = 0; i < 18; i++) begin
            if (rst || adv || rx_sample || !rx_vote) votes[i] <= '0;
            else if (rnow[i])                         votes[i] <= votes[i] + 3'd1;
        end
    end

    // what the lines do
    always_comb begin
        chk_clr      = tx_step && (cyc < 16'(T_CLR));
        chk_en       = tx_step && (cyc >= 16'(T_CLR)) && (cyc < t_eval);
        align_start  = (state == S_ALIGN) && (cyc == 16'(FLUSH));
        align_search = (state == S_ALIGN) && (cyc > 16'(FLUSH));
        case (state)
            S_CRX, S_DRX:          txsrc = 2'd0;
            S_DTX1, S_CTX, S_DTX2: txsrc = 2'd2;
            S_ALIGN:               txsrc = 2'd3;
            default:               txsrc = (mode == 2'd0) ? 2'd1 : 2'd0;
        endcase
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            enref_d <= '0;
            enref_c <= '0;
        end else begin
            enref_d <= (nstate == S_CRX || nstate == S_DRX || (nstate == S_IDLE && mode == 2'd1)) ? 2'b11 : 2'b00;
            enref_c <= (nstate == S_CRX) ? 2'b11 : 2'b00;
        end
    end

    assign step = state;
endmodule
