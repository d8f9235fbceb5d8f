// hs_regs: the register block, on the word clock: address, write data, write enable, read data (registered, one
// word clock after the address).
//
// Map (16-bit words; line L = 0..15 data bits, 16 and 17 the clocks of groups 0 and 1):
//   0x00 CTRL     write: bit 0 = 1 starts training (ignored while training); bits 5:4 mode (0 mission,
//                 1 reference, 2 idle). Read: mode in bits 5:4.
//   0x01 STATUS   bit 0 busy, 1 done, 2 fail, 3 timed out; bits 7:4 the present step, 11:8 the step that timed out
//                 (steps as in hs_sequencer: 1 CRX, 2 DRX, 3 DTX1, 4 CTX, 9 CKC, 5 DTX2, 6 RXC, 7 ALIGN, 8 done;
//                 in that order). Fail is set by any bit of RXFAIL, TXFAIL, CKFAIL or RCFAIL.
//   0x02 RXFAIL   data lines whose receiver sweep never turned
//   0x03 TXFAIL   data lines with no passing transmitter code
//   0x04 CKFAIL   bits 1:0 clocks' receiver sweep never turned, bits 3:2 clocks with no passing code, bits 5:4
//                 clocks with no error-free receiver code in the clock centring (CKC: each kept its code of CRX)
//   0x05 TOMASK   data lines whose word alignment timed out
//   0x06 CYCLES   word clocks from the start of training to done (saturating)
//   0x07 ALIGNED  data lines aligned
//   0x08 CKTRY    the data transmitters' first sweep (DTX1) per group: bits 3:0 group 0's clock transmitter code
//                 in its last try, 7:4 that try (0 = the start code, 1 the next code, ...); 11:8, 15:12 group 1's
//   0x09 RCFAIL   data lines with no error-free receiver code in the receiver centring (RXC): each kept its
//                 receiver code of DTX2 (RXWIN's bits 15:12)
//   0x0A + G      CKWIN (groups G = 0, 1; clock line 16 + G) the clock centring (CKC), its first sweep (the clock
//                 transmitter at CTX's code): bits 3:0 the low edge, 7:4 the high edge of the widest run of clock
//                 receiver codes at which the group's bits were error-free (both 0 when none passed: CKFAIL's bit
//                 4 + G), bit 8 1 = a run was found; bit 9 1 = the second sweep ran for the group (the run reached
//                 one end of the codes), bit 10 its clock transmitter code was one above CTX's (0: one below), bit 11
//                 1 = the second sweep's run was kept (CKWIN2); bits 15:12 the clock receiver's code before CKC
//                 (CRX's). CODES's rx code of the clock is the kept run's middle (or, with no run, that code of
//                 before), its tx code the kept sweep's.
//   0x0C + G      CKWIN2 (groups G = 0, 1) CKC's second sweep: bits 3:0 the low edge, 7:4 the high edge of its widest
//                 run, bit 8 1 = a run was found (all three 0 where it did not run), bits 11:9 0; bits 15:12 the
//                 clock transmitter code CTX kept (the first sweep's).
//   0x40 + 4L     CODES  bits 3:0 tx code, 7:4 rx code, 11:8 window's low edge, 15:12 its high edge (as trained)
//   0x41 + 4L     ERR    bits 12:0 the error register (bit k = code k had errors), bits 15:13 the bit slip
//   0x43 + 4L     MARGIN (data lines; the clocks' read 0) bits 1:0 the margin level of the window the last data
//                 transmitter sweep (DTX2) kept its code from: 3 error-free also at rx-2 and rx+2, 2 at rx-1 and
//                 rx+1, 1 at the trained rx code only, 0 none; bits 7:4 that window's low edge, 11:8 its high edge
//   0x42 + 4L     FORCE  read/write: bit 15 force, bits 3:0 forced tx code, 7:4 forced rx code. While force is
//                 set the line's codes are the forced ones, training or not; training still records its own.
//                 Reset values: tx code TX_START (8, as the sequencer's: the level nearest vdd/2 with the present
//                 tx_drive), rx code RX_START (6).
//   0x90 + L      RXWIN (data lines L = 0..15) the receiver centring (RXC) at the line's trained tx code: bits 3:0
//                 the low edge, 7:4 the high edge of the widest run of error-free receiver codes (both 0 when none
//                 passed: RCFAIL's bit), bit 8 1 = a run was found (0 after reset and while none has), bits 11:9
//                 0; bits 15:12 the line's receiver code before RXC (DTX2's, as DRX trimmed it against vmid).
//                 CODES's rx code is the middle of RXSTR's run (or, with no run, that code of before).
//   0xA0 + L      RXSTR (data lines L = 0..15) the receiver centring's stress check (RXC): bits 3:0 the low edge,
//                 7:4 the high edge of the widest run of receiver codes (among those of RXWIN's check that pass) at
//                 the least stress count, the error words of the code's stress check (the group's clock receiver
//                 one code below its kept CKC window), saturated at 16; both 0 where no code passed; bit 8 as
//                 RXWIN's; bits 13:9 that least count (0 where no code passed), bits 15:14 0. CODES's rx code is the
//                 middle of this run.
// Other addresses read 0.
module hs_regs #(
    parameter logic [3:0] TX_START = 4'd8,
    parameter logic [3:0] RX_START = 4'd6
) (
    input  logic              clk,
    input  logic              rst,
    input  logic [7:0]        addr,
    // No register takes wdata's bits 14:8 (CTRL takes bits 0 and 5:4, FORCE bits 15, 7:4 and 3:0): Verilator's
    // unused-bits warning is off for this port alone.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic              we,
    output logic [15:0]       rdata,
    output logic              start,
    output logic [1:0]        mode,
    output logic [17:0]       force_en,
    output logic [17:0][3:0]  force_tx,
    output logic [17:0][3:0]  force_rx,
    input  logic              busy,
    input  logic              done,
    input  logic              fail,
    input  logic              timed_out,
    input  logic [3:0]        step,
    input  logic [3:0]        to_step,
    input  logic [17:0]       rx_fail,
    input  logic [17:0]       tx_fail,
    input  logic [15:0]       to_mask,
    input  logic [15:0]       train_cycles,
    input  logic [15:0]       aligned,
    input  logic [17:0][3:0]  tx_code,
    input  logic [17:0][3:0]  rx_code,
    input  logic [17:0][3:0]  win_lo,
    input  logic [17:0][3:0]  win_hi,
    input  logic [17:0][12:0] err,
    input  logic [15:0][2:0]  slip,
    input  logic [1:0][3:0]   ck_try,
    input  logic [1:0][3:0]   ck_dtx1,
    input  logic [15:0][1:0]  m_level,
    input  logic [15:0][3:0]  m_lo,
    input  logic [15:0][3:0]  m_hi,
    input  logic [15:0][3:0]  rw_lo,
    input  logic [15:0][3:0]  rw_hi,
    input  logic [15:0]       rw_found,
    input  logic [15:0][3:0]  rx_pre,
    input  logic [15:0]       rc_fail,
    input  logic [1:0][3:0]   cw_lo,
    input  logic [1:0][3:0]   cw_hi,
    input  logic [1:0]        cw_found,
    input  logic [1:0][3:0]   ck_pre,
    input  logic [1:0]        cc_fail,
    input  logic [15:0][3:0]  tw_lo,
    input  logic [15:0][3:0]  tw_hi,
    input  logic [15:0][4:0]  ts_best,
    input  logic [1:0][3:0]   c2_lo,
    input  logic [1:0][3:0]   c2_hi,
    input  logic [1:0]        c2_found,
    input  logic [1:0]        c2_ran,
    input  logic [1:0]        c2_up,
    input  logic [1:0]        c2_kept,
    input  logic [1:0][3:0]   ck_tx0
);
    always_ff @(posedge clk) begin
        if (rst) begin
            start    <= 1'b0;
            mode     <= 2'd0;
            force_en <= '0;
            for (int i = 0; i < 18; i++) begin
                force_tx[i] <= TX_START;
                force_rx[i] <= RX_START;
            end
        end else begin
            start <= we && (addr == 8'h00) && wdata[0];
            if (we && addr == 8'h00) mode <= wdata[5:4];
            for (int i = 0; i < 18; i++) begin
                if (we && addr == 8'(8'h42 + 4 * i)) begin
                    force_en[i] <= wdata[15];
                    force_tx[i] <= (wdata[3:0] > 4'd12) ? 4'd12 : wdata[3:0];
                    force_rx[i] <= (wdata[7:4] > 4'd12) ? 4'd12 : wdata[7:4];
                end
            end
        end
    end

    logic [15:0] rd, rxf_d, txf_d, ckf, cktry;
    assign cktry = {ck_try[1], ck_dtx1[1], ck_try[0], ck_dtx1[0]};
    assign rxf_d = rx_fail[15:0];
    assign txf_d = tx_fail[15:0];
    assign ckf   = {10'd0, cc_fail, tx_fail[17:16], rx_fail[17:16]};
    always_comb begin
        rd = 16'h0000;
        case (addr)
            8'h00: rd = {10'd0, mode, 4'd0};
            8'h01: rd = {4'd0, to_step, step, timed_out, fail, done, busy};
            8'h02: rd = rxf_d;
            8'h03: rd = txf_d;
            8'h04: rd = ckf;
            8'h05: rd = to_mask;
            8'h06: rd = train_cycles;
            8'h07: rd = aligned;
            8'h08: rd = cktry;
            8'h09: rd = rc_fail;
            8'h0A: rd = {ck_pre[0], c2_kept[0], c2_up[0], c2_ran[0], cw_found[0], cw_hi[0], cw_lo[0]};
            8'h0B: rd = {ck_pre[1], c2_kept[1], c2_up[1], c2_ran[1], cw_found[1], cw_hi[1], cw_lo[1]};
            8'h0C: rd = {ck_tx0[0], 3'd0, c2_found[0], c2_hi[0], c2_lo[0]};
            8'h0D: rd = {ck_tx0[1], 3'd0, c2_found[1], c2_hi[1], c2_lo[1]};
            default: ;
        endcase
        for (int i = 0; i < 18; i++) begin
            if (addr == 8'(8'h40 + 4 * i)) rd = {win_hi[i], win_lo[i], rx_code[i], tx_code[i]};
            if (addr == 8'(8'h41 + 4 * i)) rd = {(i < 16) ? slip[i % 16] : 3'd0, err[i]};
            if (addr == 8'(8'h42 + 4 * i)) rd = {force_en[i], 7'd0, force_rx[i], force_tx[i]};
            if (addr == 8'(8'h43 + 4 * i) && i < 16)
                rd = {4'd0, m_hi[i % 16], m_lo[i % 16], 2'd0, m_level[i % 16]};
        end
        for (int i = 0; i < 16; i++) begin
            if (addr == 8'(8'h90 + i)) rd = {rx_pre[i], 3'd0, rw_found[i], rw_hi[i], rw_lo[i]};
            if (addr == 8'(8'hA0 + i)) rd = {2'd0, ts_best[i], rw_found[i], tw_hi[i], tw_lo[i]};
        end
    end

    always_ff @(posedge clk) begin
        if (rst) rdata <= '0;
        else     rdata <= rd;
    end
endmodule
