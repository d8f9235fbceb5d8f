"""The logic's training run on the model: the real RTL (rtl/*.sv, top halswing_top) in Icarus under cocotb, its
analog side a model.Bus (halswing/model.py).

    result = train(params_path, workdir, seed=1, bus_factory=None)

runs the 16-bit bus from reset through training to done and returns
    {'training_us': start of training to done (the logic's own cycle count at the 1 GHz word clock),
     'done', 'fail', 'timed_out': the status flags,
     'codes': {line: {'tx': k, 'rx': k}} for lines 0..17 (16, 17 the groups' clocks), as trained (a data line's
              rx code is the one the receiver centring RXC kept, a clock's the one the clock centring CKC kept),
     'windows': {line: (lo, hi)} the widest error-free transmitter window of the last sweep (None where none passed),
     'errors': {line: the 13-bit error register}, 'rx_fail', 'tx_fail', 'timed_out_lines': lists of lines,
     'margin': {data line: {'level': 3, 2, 1 or 0, 'window': (lo, hi) or None}} the window DTX2 kept the code from:
              3 error-free at the receiver code and at rx-1, rx+1, rx-2, rx+2, 2 at rx and rx+-1, 1 at rx only,
              0 none (rtl/hs_sequencer.sv's step DTX2),
     'ck_dtx1': {clock line: {'code': k, 'try': n}} the clock code of each group's last DTX1 sweep and its try
              (0 = the start code TX_START; more where no bit passed at the earlier codes: the clock retry),
     'rx_windows': {data line: (lo, hi) or None} the receiver centring's (RXC, rtl/hs_sequencer.sv's step RXC)
              widest run of error-free receiver codes at the line's trained tx code (None where none passed),
     'rx_stress': {data line: (lo, hi) or None} RXC's widest run, among the receiver codes of rx_windows' check
              that pass, of codes at the least stress count (register RXSTR: the error words of the code's
              stress check, the group's clock receiver one code below its kept CKC window, saturated at STR_SAT);
              the line's rx code is its middle (training.centre_middle), 'rx_stress_count': {data line: that least
              count, or None where no code passed},
     'rx_dtx2': {data line: k} the line's receiver code before RXC (DTX2's, as DRX trimmed it against vmid),
     'rc_fail': data lines with no error-free receiver code in RXC (each kept its rx_dtx2 code; fail is set),
     'ck_windows': {clock line: (lo, hi) or None} the clock centring's (CKC, rtl/hs_sequencer.sv's step CKC) widest
              run of clock receiver codes at which every bit of the group that passed DTX1 was error-free, in its
              first sweep (the clock transmitter at CTX's code, 'ck_ctx_tx'),
     'ck_second': {clock line: None (no second sweep) or {'tx': the clock transmitter code it ran at, 'window':
              (lo, hi) or None, 'kept': whether its window was kept}} (registers CKWIN and CKWIN2),
     'ck_crx': {clock line: k} the clock receiver's code before CKC (CRX's, against vmid),
     'cc_fail': clock lines with no such code in CKC (each kept its ck_crx code; fail is set),
     'trace': [(t_ns, line, step, code, errors)], one entry each time a line's code moves on ('dtx1-tx',
              'rxc-rx', 'ckc-rx', ...: the step, then which code): the code just left, and for a transmitter
              sweep (and for a data line's receiver code in RXC, a clock's in CKC) the error words its check
              counted (for a clock, its group's sum); a sweep's first entry, the line leaving its code of before the step, carries what the checker
              held then, and its last code is left as the next step begins, so that entry carries the next
              step's name}
and raises RuntimeError when the simulation does not run or the test inside it fails.

The loop (class Link, one call of step() a word period at the wrapper's tick):
- the serialisers' frames (txcap: 8 serial bits a word per bit, in line order) go to bus.send(...) with the codes
  that the logic drives on dtc/drc (thermometers decoded), each group's clock codes going to bus.set_clock(...) when
  ctc/crc change;
- a data line whose group's data transmitters are in reference mode (enref_d) reads bus.reference(line, rx code)
  instead, one reading a word (the flops sample a still line); a line whose group's clock transmitter is in
  reference mode (enref_c: the forwarded clock held still) gets no clock, so its flops hold their last bit. Not
  modelled: the reading in reference mode does not ask whether the group's clock line, at its present code, crosses
  its receiver's threshold; in the slice the data flops need that clock, so a clock start code that gives no clock
  would leave the data receivers' sweep (DRX, at the clock's start code) reading held bits;
- ck_mon of a group is bus.reference(clock line, crc) while its clock is in reference mode, and a fixed-seed random
  level otherwise (the 4 GHz clock sampled at no fixed phase);
- the decided bits come back into rxd delayed by a fixed latency plus a fixed-seed count of 0 to 7 bits per line
  (the receive divider's unknown phase and the path's latency), so the logic has to find each word boundary.
The model costs about 2 ms a call whatever the length, so the harness hands the bits over in chunks of chunk_words
words (and before every clock code change); the latency (base_latency_bits, 64 by default: eight words) covers a
chunk. The codes a word is sent with are those the logic drives in the word period that ends it (the first half of
its bits left half a word period earlier: 0.5 ns against the line's 10 ns time constant).
"""
from __future__ import annotations

import json
import os
import pickle
from pathlib import Path

import numpy as np

from .sim import icarus

N_DATA = 16
CLOCKS = (16, 17)
N_LINES = 18
N_CODES = 13
TX_START = 8      # the transmitters' start and fall-back code (rtl/halswing_top.sv: level nearest vdd/2)
RX_START = 6      # the receivers' reset code
MID_CODE = 6      # the thermometer's middle: the window's tie-break (rtl/hs_sequencer.sv)
CK_TRIES = 5      # DTX1's sweeps a group may take, each at its next clock code (rtl/hs_sequencer.sv)
BUS_RESET_CODE = 6  # a model Bus's own start state (every line settled at this code) when it names none
STR_SAT = 16      # RXC's stress count saturates here (rtl/hs_sequencer.sv's STR_SAT)

# The register map of rtl/hs_regs.sv
A_CTRL, A_STATUS, A_RXFAIL, A_TXFAIL, A_CKFAIL, A_TOMASK, A_CYCLES, A_ALIGNED, A_CKTRY, A_RCFAIL = range(10)
A_CKWIN = 0x0A    # CKWIN of group 0; group 1's at 0x0B
A_CKWIN2 = 0x0C   # CKWIN2 (CKC's second sweep) of group 0; group 1's at 0x0D
MODE_MISSION, MODE_REFERENCE, MODE_IDLE = 0, 1, 2
STEPS = {0: "idle", 1: "crx", 2: "drx", 3: "dtx1", 4: "ctx", 5: "dtx2", 6: "rxc", 7: "align", 8: "fin", 9: "ckc"}
STEP_ORDER = ("crx", "drx", "dtx1", "ctx", "ckc", "dtx2", "rxc", "align")   # the order the sequencer runs them in
STEP_RXC = 6
STEP_CKC = 9
STEP_ALIGN = 7


def a_codes(line):
    return 0x40 + 4 * line


def a_err(line):
    return 0x41 + 4 * line


def a_force(line):
    return 0x42 + 4 * line


def a_margin(line):
    return 0x43 + 4 * line


def a_ckwin(group):
    """CKWIN of a group 0 or 1 (the clock centring's window of clock line 16 + group)."""
    if group not in (0, 1):
        raise ValueError(f"CKWIN: no group {group!r}")
    return A_CKWIN + group


def a_ckwin2(group):
    """CKWIN2 of a group 0 or 1 (the clock centring's second sweep)."""
    if group not in (0, 1):
        raise ValueError(f"CKWIN2: no group {group!r}")
    return A_CKWIN2 + group


def a_rxstr(line):
    """RXSTR of a data line 0..15 (the receiver centring's run of codes at the least stress count)."""
    if not 0 <= line < N_DATA:
        raise ValueError(f"RXSTR: no data line {line}")
    return 0xA0 + line


def a_rxwin(line):
    """RXWIN of a data line 0..15 (the receiver centring's window)."""
    if not 0 <= line < N_DATA:
        raise ValueError(f"RXWIN: no data line {line}")
    return 0x90 + line


# ------------------------------------------------------------------------------------------------ pure helpers

def therm_code(word):
    """The code (0..12) of a 12-bit thermometer (bit i = ci): code k has c0..c(k-1) = 0 and the rest 1.
    Raises ValueError for any other word."""
    word = int(word)
    for k in range(N_CODES):
        if word == (0xFFF << k) & 0xFFF:
            return k
    raise ValueError(f"0x{word:03x} is not a 12-bit thermometer code")


def therm_word(code):
    """The 12-bit thermometer of a code 0..12 (the inverse of therm_code)."""
    if isinstance(code, bool) or not 0 <= int(code) < N_CODES:
        raise ValueError(f"code {code!r} is not 0..12")
    return (0xFFF << int(code)) & 0xFFF


def codes_of(value, n):
    """n codes from n packed 12-bit thermometers, code 0 in bits 11:0."""
    value = int(value)
    return [therm_code((value >> (12 * i)) & 0xFFF) for i in range(n)]


def unpack(value, lines, width):
    """A packed vector (line i in bits width*i ...) as a uint8 array [lines, width], bit 0 first."""
    raw = int(value).to_bytes((lines * width + 7) // 8, "little")
    return np.unpackbits(np.frombuffer(raw, np.uint8), bitorder="little")[:lines * width].reshape(lines, width)


def pack(bits):
    """The inverse of unpack: a [lines, width] array of 0/1 as one integer."""
    flat = np.asarray(bits, np.uint8).reshape(-1)
    if not np.all(flat <= 1):
        raise ValueError("pack: bits must be 0 or 1")
    return int.from_bytes(np.packbits(flat, bitorder="little").tobytes(), "little")


def word_latency(sent, got, max_latency=24):
    """(latency, errors): the word latency (0..max_latency) at which got[k + latency] best matches sent[k], and
    the number of words that differ at it, over the words that every latency can compare. Raises ValueError when
    the records are too short to compare at least 16 words."""
    sent, got = list(sent), list(got)
    n = min(len(sent), len(got) - max_latency)
    if n < 16:
        raise ValueError(f"word_latency: {len(sent)} sent and {len(got)} received words are too few")
    best = None
    for lat in range(max_latency + 1):
        errors = sum(1 for k in range(n) if sent[k] != got[k + lat])
        if best is None or errors < best[1]:
            best = (lat, errors)
    return best


def middle(lo, hi):
    """The code the logic keeps in a window (lo, hi): its middle; of two middle codes (an even count), the one
    nearer code 6, the trim range's middle (as rtl/hs_sequencer.sv)."""
    if not 0 <= lo <= hi < N_CODES:
        raise ValueError(f"window ({lo}, {hi}) is not within 0..12")
    half = (lo + hi) // 2
    return half + 1 if (lo + hi) % 2 and half < MID_CODE else half


def margin_middle(lo, hi):
    """The code DTX2 keeps in a margin window (lo, hi) (levels 2 and 3, rtl/hs_sequencer.sv): its middle; of two
    middle codes the upper one (the plain check passes low codes too easily, see the sequencer's header)."""
    if not 0 <= lo <= hi < N_CODES:
        raise ValueError(f"window ({lo}, {hi}) is not within 0..12")
    return (lo + hi + 1) // 2


def rx_middle(lo, hi):
    """The receiver code the receiver centring (RXC, rtl/hs_sequencer.sv's step RXC) keeps in its run (lo, hi) of
    error-free receiver codes: its middle; of two middle codes the lower one (the check's run reaches further past
    the error-free run at its top, see the sequencer's header)."""
    if not 0 <= lo <= hi < N_CODES:
        raise ValueError(f"window ({lo}, {hi}) is not within 0..12")
    return (lo + hi) // 2


def stress_run(passes, counts):
    """RXC's least-count run (rtl/hs_sequencer.sv, step RXC): among the receiver codes that pass the check at the
    trained clock codes (passes: 13 booleans, code 0 first), the widest run of consecutive passing codes at the least
    stress count (counts: 13 error-word counts of the code's stress check, 0..255, read only where the code passes,
    each saturated at STR_SAT as the logic's), the first such run on a tie: ((lo, hi), count), or (None, None) where
    no code passes. Raises ValueError for lists of another length, a count that is not a whole number 0..255 at a
    passing code."""
    passes, counts = list(passes), list(counts)
    if len(passes) != N_CODES or len(counts) != N_CODES:
        raise ValueError(f"stress_run: {len(passes)} passes and {len(counts)} counts, not {N_CODES} each")
    best, window, run_start = None, None, None
    for code in range(N_CODES):
        if not passes[code]:
            run_start = None
            continue
        c = counts[code]
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= 255:
            raise ValueError(f"stress_run: code {code}'s count {c!r} is not 0..255")
        c = min(int(c), STR_SAT)
        if best is None or c < best:
            best, window, run_start = int(c), (code, code), code
        elif c == best:
            run_start = code if run_start is None else run_start
            if code - run_start > window[1] - window[0]:
                window = (run_start, code)
        else:
            run_start = None
    return window, best


def centre_middle(lo, hi):
    """The code the receiver centring (RXC, its run at the least stress count) and the clock centring (CKC, its kept
    window) keep (rtl/hs_sequencer.sv's mid_clip): the middle; of two middle codes the lower, but the upper where
    the window reaches code 12 (the passing codes go on above it)."""
    if not 0 <= lo <= hi < N_CODES:
        raise ValueError(f"window ({lo}, {hi}) is not within 0..12")
    half = (lo + hi) // 2
    return half + 1 if (lo + hi) % 2 and hi == N_CODES - 1 else half


def ck_middle(lo, hi):
    """The clock receiver code the clock centring (CKC, rtl/hs_sequencer.sv) keeps in its kept run (lo, hi):
    centre_middle, as the RTL's mid_clip serves both RXC and CKC."""
    return centre_middle(lo, hi)


def window_clips(window):
    """How many ends of the code range (0 and 12) a window (lo, hi) reaches: 0, 1 or 2."""
    lo, hi = window
    if not 0 <= lo <= hi < N_CODES:
        raise ValueError(f"window ({lo}, {hi}) is not within 0..12")
    return int(lo == 0) + int(hi == N_CODES - 1)


def ckc_second_tx(window, tx_code):
    """CKC's second sweep for a group whose first window (lo, hi) (None: no run) came at clock transmitter code
    tx_code: the code it runs at (tx_code + 1 where the window starts at code 0 and ends below 12, tx_code - 1
    where it ends at 12 and starts above 0, within 0..12), or None (no second sweep), as rtl/hs_sequencer.sv."""
    if window is None:
        return None
    lo, hi = window
    window_clips(window)
    if lo == 0 and hi != N_CODES - 1 and tx_code != N_CODES - 1:
        return tx_code + 1
    if hi == N_CODES - 1 and lo != 0 and tx_code != 0:
        return tx_code - 1
    return None


def window_radius(window):
    """The passing codes a window's middle has at least on each side, less one: (hi - lo) // 2 (as the RTL's
    radius)."""
    lo, hi = window
    window_clips(window)
    return (hi - lo) // 2


def ckc_keeps_second(first, second):
    """Whether CKC keeps its second sweep's window: found, and its middle has more passing codes on its poorer side
    than the first's (window_radius), or as many and it reaches fewer ends of the code range (rtl/hs_sequencer.sv's
    take_b)."""
    if second is None:
        return False
    if first is None:
        raise ValueError("a second sweep needs a first window")
    ra, rb = window_radius(first), window_radius(second)
    return rb > ra or (rb == ra and window_clips(second) < window_clips(first))


def decode_margin(word):
    """The MARGIN register of a data line (rtl/hs_regs.sv): {'level': 0..3, 'window': (lo, hi) or None (level 0)}.
    Raises ValueError for a word no sequencer writes (bits outside 11:8, 7:4, 1:0, an edge past 12, lo > hi)."""
    word = int(word)
    if word & ~0x0FF3 or word < 0:
        raise ValueError(f"0x{word:04x} is not a MARGIN word")
    level, lo, hi = word & 3, (word >> 4) & 15, (word >> 8) & 15
    if level == 0:
        if lo or hi:
            raise ValueError(f"0x{word:04x}: a window without a level")
        return {"level": 0, "window": None}
    if not lo <= hi < N_CODES:
        raise ValueError(f"0x{word:04x}: window ({lo}, {hi}) is not within 0..12")
    return {"level": level, "window": (lo, hi)}


def decode_rxwin(word):
    """The RXWIN register of a data line (rtl/hs_regs.sv): {'window': (lo, hi) or None (no run found),
    'before': the receiver code before RXC}. Raises ValueError for a word no sequencer writes (bits 11:9 set, an
    edge or code past 12, lo > hi, edges without a run)."""
    word = int(word)
    if word & 0x0E00 or not 0 <= word <= 0xFFFF:
        raise ValueError(f"0x{word:04x} is not an RXWIN word")
    lo, hi, found, before = word & 15, (word >> 4) & 15, (word >> 8) & 1, word >> 12
    if before >= N_CODES:
        raise ValueError(f"0x{word:04x}: receiver code {before} is not within 0..12")
    if not found:
        if lo or hi:
            raise ValueError(f"0x{word:04x}: a window without a run")
        return {"window": None, "before": before}
    if not lo <= hi < N_CODES:
        raise ValueError(f"0x{word:04x}: window ({lo}, {hi}) is not within 0..12")
    return {"window": (lo, hi), "before": before}


def decode_ckwin(word):
    """The CKWIN register of a group (rtl/hs_regs.sv): {'window': (lo, hi) or None (no run found) of the first
    sweep, 'before': the clock receiver's code before the clock centring (CKC), 'second_ran', 'second_up',
    'second_kept': bits 9, 10, 11}. Raises ValueError for a word no sequencer writes (an edge or code past 12,
    lo > hi, edges without a run, flags without a second sweep or a first run)."""
    word = int(word)
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"0x{word:04x} is not a CKWIN word")
    flags = (word >> 9) & 7
    out = decode_rxwin(word & ~0x0E00)
    ran, up, kept = bool(flags & 1), bool(flags & 2), bool(flags & 4)
    if (up or kept) and not ran:
        raise ValueError(f"0x{word:04x}: second-sweep flags without a second sweep")
    if ran and out["window"] is None:
        raise ValueError(f"0x{word:04x}: a second sweep without a first run")
    out.update(second_ran=ran, second_up=up, second_kept=kept)
    return out


def decode_ckwin2(word):
    """The CKWIN2 register of a group: {'window': (lo, hi) or None, 'ctx_tx': the clock transmitter code CTX kept}.
    The layout of RXWIN (bits 15:12 a code), so the same checks."""
    out = decode_rxwin(word)
    return {"window": out["window"], "ctx_tx": out["before"]}


def decode_rxstr(word):
    """The RXSTR register of a data line (rtl/hs_regs.sv): {'window': (lo, hi) or None (no code passed), 'count':
    the least stress count (0..STR_SAT), or None}. Raises ValueError for a word no sequencer writes (bits 15:14 set,
    a count past STR_SAT, an edge past 12, lo > hi, edges or a count without a run)."""
    word = int(word)
    if word & 0xC000 or not 0 <= word <= 0xFFFF or (word >> 9) > STR_SAT:
        raise ValueError(f"0x{word:04x} is not an RXSTR word")
    lo, hi, found, count = word & 15, (word >> 4) & 15, (word >> 8) & 1, word >> 9
    if not found:
        if lo or hi or count:
            raise ValueError(f"0x{word:04x}: a run or a count without a passing code")
        return {"window": None, "count": None}
    if not lo <= hi < N_CODES:
        raise ValueError(f"0x{word:04x}: window ({lo}, {hi}) is not within 0..12")
    return {"window": (lo, hi), "count": count}


def try_codes(start=TX_START, tries=CK_TRIES):
    """DTX1's clock transmitter codes in the order the logic tries them: start, start-1, start+1, start-2, ...,
    clamped to 0..12 (as rtl/hs_sequencer.sv's try_code)."""
    if not 0 <= start < N_CODES or tries < 1:
        raise ValueError(f"start {start} or tries {tries} out of range")
    out = []
    for t in range(tries):
        off = (t + 1) // 2
        out.append(min(max(start - off if t % 2 else start + off, 0), N_CODES - 1))
    return out


def widest_window(err_register):
    """(lo, hi) of the widest run of zero bits (passing codes) in a 13-bit error register, the first on a tie;
    None if every code failed."""
    best, start = None, None
    for k in range(N_CODES + 1):
        ok = k < N_CODES and not (err_register >> k) & 1
        if ok and start is None:
            start = k
        if not ok and start is not None:
            if best is None or (k - 1 - start) > (best[1] - best[0]):
                best = (start, k - 1)
            start = None
    return best


# ------------------------------------------------------------------------------------------------ the loop

class Link:
    """The logic's analog side: model.Bus in the loop of the tb_top wrapper (benches/logic/tb_top.sv)."""

    def __init__(self, dut, bus, seed=1, base_latency_bits=64, chunk_words=8, dead_lines=(), record=False,
                 memo_clock=True):
        if base_latency_bits < 8 * (chunk_words - 1):
            raise ValueError("base_latency_bits must cover a chunk")
        self.dut, self.bus = dut, bus
        self.top = dut.u_dut
        rng = np.random.default_rng([seed, 0x51])
        self.rotation = rng.integers(0, 8, N_DATA)
        self.delay = base_latency_bits + self.rotation
        self.ck_rng = np.random.default_rng([seed, 0x52])
        self.chunk = chunk_words
        self.dead = set(dead_lines)
        self.decided = np.zeros((N_DATA, 1 << 15), np.uint8)
        self.avail = 0            # bits decided so far on every data line (stream positions 0 .. avail-1)
        self.k = 0                # words read so far
        self.pending = []         # words read, not yet handed to the model
        c0 = int(getattr(bus, "RESET_CODE", BUS_RESET_CODE))   # the codes the Bus's clocks start settled at
        self.bus_clock = [(c0, c0), (c0, c0)]
        self.cache = {}
        self.trace = []
        self.record = record
        self.log = []             # when record: per word (t_ns, txbits[16,8], tx_word, rx_word, enref_d, enref_c, codes)
        self.sends = 0
        if memo_clock and hasattr(bus, "clock_phases"):
            self._memo_clock_phases()

    def _memo_clock_phases(self):
        """model.Bus.clock_phases costs about 8 ms a call and send() calls it on every call, though the clock
        line's level and its receiver's code change only during its sweeps and settling: keep its answers, keyed by
        the group, the level rounded to 10 uV and the clock receiver's code."""
        bus, orig, memo = self.bus, self.bus.clock_phases, {}

        def clock_phases(group, t_ns, level=None):
            lv = bus.level(CLOCKS[group], t_ns) if level is None else level
            key = (group, round(float(lv) * 1e5), bus.clock_rx[group])
            if key not in memo:
                memo[key] = orig(group, t_ns, level=lv)
            return memo[key]

        bus.clock_phases = clock_phases

    # -- reading the pins
    def _cached(self, name, decode):
        raw = getattr(self.dut, name).value
        if not raw.is_resolvable:
            raise RuntimeError(f"{name} is unknown: {raw}")
        v = int(raw)
        hit = self.cache.get(name)
        if hit is None or hit[0] != v:
            hit = (v, decode(v))
            self.cache[name] = hit
        return hit[1]

    def pins(self):
        """Codes and modes the logic drives now: dict of lists."""
        dtc = self._cached("dtc", lambda v: codes_of(v, N_DATA))
        drc = self._cached("drc", lambda v: codes_of(v, N_DATA))
        ctc = self._cached("ctc", lambda v: codes_of(v, 2))
        crc = self._cached("crc", lambda v: codes_of(v, 2))
        er_d = self._cached("enref_d", lambda v: [(v >> g) & 1 for g in range(2)])
        er_c = self._cached("enref_c", lambda v: [(v >> g) & 1 for g in range(2)])
        return dict(tx=dtc + ctc, rx=drc + crc, enref_d=er_d, enref_c=er_c)

    def now_ns(self):
        from cocotb.simtime import get_sim_time
        return get_sim_time("ns")

    # -- one word period
    def step(self):
        t_first = self.now_ns() - 1.25   # the captured frames left during [t - 1.25, t - 0.25) ns
        pins = self.pins()
        txbits = self._cached("txcap", lambda v: unpack(v, N_DATA, 8))
        self._trace(t_first, pins)
        for g in range(2):
            codes = (pins["tx"][CLOCKS[g]], pins["rx"][CLOCKS[g]])
            if codes != self.bus_clock[g]:
                self.flush()
                self.bus.set_clock(g, t_first, *codes)
                self.bus_clock[g] = codes
        kinds = []
        for line in range(N_DATA):
            g = line // 8
            if line in self.dead:
                kinds.append("dead")
            elif pins["enref_c"][g]:
                kinds.append("held")
            elif pins["enref_d"][g]:
                kinds.append("ref")
            else:
                kinds.append("send")
        self.pending.append((t_first, txbits, kinds, pins["tx"][:N_DATA], pins["rx"][:N_DATA]))
        if len(self.pending) >= self.chunk:
            self.flush()
        ck = 0
        for g in range(2):
            if pins["enref_c"][g]:
                v = self.bus.reference(CLOCKS[g], pins["rx"][CLOCKS[g]])
            else:
                v = int(self.ck_rng.integers(0, 2))
            ck |= v << g
        self.dut.ck_mon.value = ck
        self.dut.rxw.value = pack(self._returned())
        if self.record:
            self.log.append(dict(t=t_first, txbits=txbits, er_d=pins["enref_d"], er_c=pins["enref_c"],
                                 tx=list(pins["tx"]), rx=list(pins["rx"]),
                                 tx_word=int(self.dut.tx_word.value), rx_word=int(self.dut.rx_word.value)))
        self.k += 1

    def _returned(self):
        """The next eight received bits of every line: stream positions 8k - delay ... (zeros before the start)."""
        out = np.zeros((N_DATA, 8), np.uint8)
        for line in range(N_DATA):
            p0 = 8 * self.k - int(self.delay[line])
            if p0 + 8 > self.avail:
                raise RuntimeError(f"harness: line {line} needs bits up to {p0 + 8}, only {self.avail} decided")
            lo = max(p0, 0)
            if p0 + 8 > 0:
                out[line, lo - p0:] = self.decided[line, lo:p0 + 8]
        return out

    def flush(self):
        n = len(self.pending)
        if n == 0:
            return
        base = self.avail
        if base + 8 * n > self.decided.shape[1]:
            self.decided = np.concatenate([self.decided, np.zeros_like(self.decided)], axis=1)
        for line in range(N_DATA):
            out = np.zeros(8 * n, np.uint8)
            j = 0
            while j < n:
                key = (self.pending[j][2][line], self.pending[j][3][line], self.pending[j][4][line])
                j2 = j + 1
                while j2 < n and (self.pending[j2][2][line], self.pending[j2][3][line],
                                  self.pending[j2][4][line]) == key:
                    j2 += 1
                kind, tx, rx = key
                if kind == "send":
                    bits = np.concatenate([self.pending[w][1][line] for w in range(j, j2)])
                    out[8 * j:8 * j2] = self.bus.send(line, self.pending[j][0], bits, tx, rx)
                    self.sends += 1
                elif kind == "ref":
                    for w in range(j, j2):
                        out[8 * w:8 * w + 8] = self.bus.reference(line, rx)
                elif kind == "held":
                    last = out[8 * j - 1] if j > 0 else (self.decided[line, base - 1] if base > 0 else 0)
                    out[8 * j:8 * j2] = last
                j = j2
            self.decided[line, base:base + 8 * n] = out
        self.avail += 8 * n
        self.pending = []

    def _trace(self, t_ns, pins):
        prev = getattr(self, "_prev_pins", None)
        self._prev_pins = pins
        if prev is None:
            return
        changed = [(line, which) for which in ("tx", "rx") for line in range(N_LINES)
                   if pins[which][line] != prev[which][line]]
        if not changed:
            return
        step = STEPS.get(int(self.top.u_seq.state.value), "?")
        counts = unpack(int(self.top.err_counts.value), N_DATA, 8) @ (1 << np.arange(8))
        for line, which in changed:
            errors = None
            if (which == "tx" and step in ("dtx1", "ctx", "dtx2")) or (which == "rx" and (
                    (step == "rxc" and line < N_DATA) or (step == "ckc" and line >= N_DATA))):
                errors = int(counts[line]) if line < N_DATA else int(counts[8 * (line - 16):8 * (line - 15)].sum())
            self.trace.append((round(float(t_ns), 3), line, f"{step}-{which}", int(prev[which][line]), errors))

    # -- coroutines
    async def run(self):
        from cocotb.triggers import RisingEdge
        while True:
            await RisingEdge(self.dut.tick)
            self.step()

    async def ticks(self, n=1):
        from cocotb.triggers import RisingEdge
        for _ in range(n):
            await RisingEdge(self.dut.tick)

    async def reset(self, words=8):
        d = self.dut
        d.rst.value = 1
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.tx_word.value = 0
        await self.ticks(words)
        d.rst.value = 0
        await self.ticks(2)

    async def write(self, addr, data):
        d = self.dut
        await self.ticks(1)
        d.reg_addr.value, d.reg_wdata.value, d.reg_we.value = addr, data, 1
        await self.ticks(1)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await self.ticks(1)
        d.reg_addr.value = addr
        await self.ticks(1)
        value = d.reg_rdata.value
        if not value.is_resolvable:
            raise RuntimeError(f"register 0x{addr:02x} reads {value}")
        return int(value)

    async def status(self):
        s = await self.read(A_STATUS)
        return dict(busy=s & 1, done=(s >> 1) & 1, fail=(s >> 2) & 1, timed_out=(s >> 3) & 1,
                    step=(s >> 4) & 15, to_step=(s >> 8) & 15)

    async def train(self, mode=MODE_MISSION, max_words=40000):
        """Start training and wait for done (or max_words): returns (status, sim ns from start to done seen)."""
        await self.write(A_CTRL, 1 | (mode << 4))
        t0 = self.now_ns()
        waited = 0
        while True:
            await self.ticks(14)
            waited += 16
            st = await self.status()
            if st["done"] and not st["busy"]:
                return st, self.now_ns() - t0
            if waited > max_words:
                return st, None

    async def results(self):
        """Everything the register block reports, as train() returns it (without the trace)."""
        st = await self.status()
        cycles = await self.read(A_CYCLES)
        rxf = await self.read(A_RXFAIL)
        txf = await self.read(A_TXFAIL)
        ckf = await self.read(A_CKFAIL)
        tom = await self.read(A_TOMASK)
        aligned = await self.read(A_ALIGNED)
        cktry = await self.read(A_CKTRY)
        rcf = await self.read(A_RCFAIL)
        ckwin = [decode_ckwin(await self.read(a_ckwin(g))) for g in range(2)]
        ckwin2 = [decode_ckwin2(await self.read(a_ckwin2(g))) for g in range(2)]
        rx_fail = [i for i in range(N_DATA) if (rxf >> i) & 1] + [16 + g for g in range(2) if (ckf >> g) & 1]
        tx_fail = [i for i in range(N_DATA) if (txf >> i) & 1] + [16 + g for g in range(2) if (ckf >> (2 + g)) & 1]
        codes, windows, errors, slips, forced, margin, rx_windows, rx_dtx2 = {}, {}, {}, {}, {}, {}, {}, {}
        rx_stress, rx_stress_count = {}, {}
        for line in range(N_LINES):
            c = await self.read(a_codes(line))
            e = await self.read(a_err(line))
            f = await self.read(a_force(line))
            codes[line] = {"tx": c & 15, "rx": (c >> 4) & 15}
            windows[line] = None if line in tx_fail else ((c >> 8) & 15, (c >> 12) & 15)
            errors[line] = e & 0x1FFF
            if line < N_DATA:
                slips[line] = e >> 13
                margin[line] = decode_margin(await self.read(a_margin(line)))
                rw = decode_rxwin(await self.read(a_rxwin(line)))
                rx_windows[line], rx_dtx2[line] = rw["window"], rw["before"]
                rt = decode_rxstr(await self.read(a_rxstr(line)))
                rx_stress[line], rx_stress_count[line] = rt["window"], rt["count"]
            forced[line] = {"force": f >> 15, "tx": f & 15, "rx": (f >> 4) & 15}
        return {"training_us": cycles / 1000.0, "training_cycles": cycles, "done": bool(st["done"]),
                "fail": bool(st["fail"]), "timed_out": bool(st["timed_out"]), "to_step": st["to_step"],
                "codes": codes, "windows": windows, "errors": errors, "rx_fail": rx_fail, "tx_fail": tx_fail,
                "timed_out_lines": [i for i in range(N_DATA) if (tom >> i) & 1],
                "aligned": [i for i in range(N_DATA) if (aligned >> i) & 1], "slips": slips, "forced": forced,
                "margin": margin, "rx_windows": rx_windows, "rx_dtx2": rx_dtx2,
                "rc_fail": [i for i in range(N_DATA) if (rcf >> i) & 1],
                "rx_stress": rx_stress, "rx_stress_count": rx_stress_count,
                "ck_windows": {16 + g: ckwin[g]["window"] for g in range(2)},
                "ck_ctx_tx": {16 + g: ckwin2[g]["ctx_tx"] for g in range(2)},
                "ck_second": {16 + g: (None if not ckwin[g]["second_ran"] else
                                       {"tx": ckwin2[g]["ctx_tx"] + (1 if ckwin[g]["second_up"] else -1),
                                        "window": ckwin2[g]["window"], "kept": ckwin[g]["second_kept"]})
                              for g in range(2)},
                "ck_crx": {16 + g: ckwin[g]["before"] for g in range(2)},
                "cc_fail": [16 + g for g in range(2) if (ckf >> (4 + g)) & 1],
                "rotation": [int(r) for r in self.rotation],
                "ck_dtx1": {16 + g: {"code": (cktry >> (8 * g)) & 15, "try": (cktry >> (8 * g + 4)) & 15}
                            for g in range(2)}}


# ------------------------------------------------------------------------------------------------ the cocotb side

def _bus_from_cfg(cfg):
    from halswing import model
    params = model.Params.from_json(cfg["params"])
    if cfg.get("factory"):
        with open(cfg["factory"], "rb") as fh:
            factory = pickle.load(fh)
        return factory(params, cfg["seed"])
    return model.Bus(params, seed=cfg["seed"])


try:
    import cocotb

    @cocotb.test()
    async def training_run(dut):
        """train()'s run: reset, training from start to done, every register read back."""
        cfg = json.loads(Path(os.environ["HALSWING_TRAIN_CFG"]).read_text())
        link = Link(dut, _bus_from_cfg(cfg), seed=cfg["seed"])
        cocotb.start_soon(link.run())
        await link.reset()
        status, sim_ns = await link.train()
        out = await link.results()
        out["sim_ns_to_done_seen"] = sim_ns
        out["trace"] = link.trace
        out["model_calls"] = link.sends
        Path(cfg["out"]).write_text(json.dumps(out))
except ImportError:  # the helpers above stay usable without cocotb
    pass


def train(params_path, workdir, seed=1, bus_factory=None):
    """The training run (see the module's text). bus_factory: None for model.Bus, or a picklable callable
    (params, seed) -> bus with model.Bus's interface."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise FileNotFoundError(params_path)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "training.json"
    if out.exists():
        out.unlink()
    cfg = {"params": str(params_path), "seed": int(seed), "out": str(out), "factory": None}
    if bus_factory is not None:
        cfg["factory"] = str(workdir / "bus_factory.pkl")
        with open(cfg["factory"], "wb") as fh:
            pickle.dump(bus_factory, fh)
    cfg_path = workdir / "training_cfg.json"
    cfg_path.write_text(json.dumps(cfg))
    runner = icarus.build(workdir / "sim_build", log_file=workdir / "build.log")
    tests, failed = icarus.run_tests(runner, workdir / "sim_build", "halswing.training", "tb_top",
                              {"HALSWING_TRAIN_CFG": str(cfg_path)}, workdir, log_file=workdir / "sim.log",
                              testcase="training_run")
    if failed or not out.exists():
        raise RuntimeError(f"training run failed in the simulation (see {workdir / 'sim.log'})")
    res = json.loads(out.read_text())
    for key in ("codes", "windows", "errors", "forced", "slips", "ck_dtx1", "margin", "rx_windows", "rx_dtx2",
                "ck_windows", "ck_crx", "rx_stress", "rx_stress_count", "ck_ctx_tx", "ck_second"):
        res[key] = {int(k): (tuple(v) if isinstance(v, list) else v) for k, v in res[key].items()}
    for v in res["ck_second"].values():
        if v is not None and v["window"] is not None:
            v["window"] = tuple(v["window"])
    res["trace"] = [tuple(e) for e in res["trace"]]
    return res
