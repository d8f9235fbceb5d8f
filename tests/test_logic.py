"""Quick tests of the logic bench's own helpers (halswing/training.py) and static checks of rtl/*.sv.

The logic itself is checked by bench logic (benches/logic.py, cocotb on Icarus); these tests run no cocotb."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from halswing import training

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


# ------------------------------------------------------------------------------------------------ thermometer

def test_therm_known_words():
    assert training.therm_word(0) == 0xFFF          # code 0: every ci = 1 (all n legs on, p legs off)
    assert training.therm_word(12) == 0x000
    assert training.therm_word(3) == 0xFF8          # c0..c2 = 0
    for k in range(13):
        assert training.therm_code(training.therm_word(k)) == k


def test_therm_garbled_raises():
    for word in (0x001, 0x0F0, 0xFF7, 0x1FFF):
        with pytest.raises(ValueError):
            training.therm_code(word)
    for code in (13, -1, True):
        with pytest.raises(ValueError):
            training.therm_word(code)


def test_codes_of_order():
    a, b = training.therm_word(2), training.therm_word(9)
    assert training.codes_of(a | (b << 12), 2) == [2, 9]
    assert training.codes_of(b | (a << 12), 2) == [9, 2]


# ------------------------------------------------------------------------------------------------ bit vectors

def test_pack_unpack_known():
    bits = np.zeros((16, 8), np.uint8)
    bits[1, 0] = 1          # line 1, bit 0: vector bit 8
    bits[15, 7] = 1         # the last bit: vector bit 127
    v = training.pack(bits)
    assert v == (1 << 8) | (1 << 127)
    assert np.array_equal(training.unpack(v, 16, 8), bits)
    with pytest.raises(ValueError):
        training.pack(np.full((2, 8), 2))


# ------------------------------------------------------------------------------------------------ latency, windows

def test_word_latency_known():
    rng = np.random.default_rng(3)
    sent = list(rng.integers(0, 256, 100))
    got = [0, 0, 0] + sent
    assert training.word_latency(sent, got) == (3, 0)
    got[40] ^= 1
    assert training.word_latency(sent, got) == (3, 1)
    with pytest.raises(ValueError):
        training.word_latency(sent[:20], got[:30])


def test_widest_window():
    assert training.widest_window(0x1FFF) is None
    assert training.widest_window(0) == (0, 12)
    fails = lambda passing: sum(1 << k for k in range(13) if k not in passing)
    assert training.widest_window(fails({2, 3, 4, 7, 8, 9, 10, 11})) == (7, 11)
    assert training.widest_window(fails({2, 3, 4, 5, 8, 9})) == (2, 5)       # the wider one first, then second
    assert training.widest_window(fails({1, 2, 5, 6})) == (1, 2)             # a tie keeps the first
    assert training.widest_window(fails({12})) == (12, 12)


# ------------------------------------------------------------------------------------------------ the RTL

def test_rtl_one_module_a_file_and_synthesisable_style():
    assert RTL, "no rtl/*.sv"
    names = set()
    for path in RTL:
        text = re.sub(r"//.*", "", path.read_text())
        modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
        assert modules == [path.stem], f"{path.name}: modules {modules}"
        names.add(path.stem)
        assert not re.search(r"\binitial\b", text), f"{path.name}: initial block"
        assert not re.search(r"#\s*\d", text), f"{path.name}: a delay"
        assert not re.search(r"always_latch|\balways\s*@", text), f"{path.name}: latch or plain always"
    assert "halswing_top" in names


def test_rtl_compiles_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed: the check cannot run"
    run = subprocess.run(["iverilog", "-g2012", "-s", "halswing_top", "-o", str(tmp_path / "top.vvp"),
                          *map(str, RTL)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_middle_rounds_toward_code_6():
    assert training.middle(6, 6) == 6
    assert training.middle(2, 8) == 5
    assert training.middle(5, 6) == 6      # two middle codes: the one nearer 6, from below
    assert training.middle(6, 7) == 6      # and from above
    assert training.middle(8, 11) == 9
    assert training.middle(0, 3) == 2
    with pytest.raises(ValueError):
        training.middle(7, 5)
    with pytest.raises(ValueError):
        training.middle(0, 13)


# ------------------------------------------------------------------------------------------------ the harness's loop

class _Value:
    def __init__(self, v):
        self.v, self.is_resolvable = int(v), True

    def __int__(self):
        return self.v


class _Pin:
    def __init__(self, v=0):
        self._v = _Value(v)

    @property
    def value(self):
        return self._v

    @value.setter
    def value(self, v):
        self._v = _Value(v)


class _Dut:
    """The wrapper's pins that Link reads and writes, with every code at 6 and no reference mode."""
    def __init__(self):
        six = training.therm_word(6)
        self.dtc = _Pin(sum(six << (12 * i) for i in range(16)))
        self.drc = _Pin(self.dtc.value.v)
        self.ctc = _Pin(six | (six << 12))
        self.crc = _Pin(six | (six << 12))
        self.enref_d, self.enref_c, self.ck_mon = _Pin(0), _Pin(0), _Pin(0)
        self.txcap, self.rxw, self.tx_word, self.rx_word = _Pin(0), _Pin(0), _Pin(0), _Pin(0)
        self.u_dut = None


class _WireBus:
    def __init__(self, invert_line=None):
        self.invert_line = invert_line

    def send(self, line, t_ns, bits, tx_code, rx_code):
        out = np.asarray(bits, np.uint8).copy()
        return out ^ 1 if line == self.invert_line else out

    def reference(self, line, rx_code):
        return 0

    def set_clock(self, group, t_ns, tx, rx):
        raise AssertionError("clock codes did not change")


class _Link(training.Link):
    def now_ns(self):
        return self.k + 0.75


def _loop(bus, words=60, dead=()):
    dut = _Dut()
    link = _Link(dut, bus, seed=1, dead_lines=dead)
    rng = np.random.default_rng(5)
    sent, got = [], []
    for _ in range(words):
        bits = rng.integers(0, 2, (16, 8)).astype(np.uint8)
        dut.txcap.value = training.pack(bits)
        link.step()
        sent.append(bits)
        got.append(training.unpack(int(dut.rxw.value), 16, 8))
    return link, np.concatenate(sent, axis=1), np.concatenate(got, axis=1)


def test_link_returns_bits_at_each_lines_delay():
    link, sent, got = _loop(_WireBus())
    assert len(set(int(d) for d in link.delay)) > 1          # the lines' delays differ (their own rotations)
    for line in range(16):
        d = int(link.delay[line])
        assert 64 <= d <= 71
        assert np.array_equal(got[line, d:], sent[line, :sent.shape[1] - d]), line
        assert not got[line, :d].any()                        # nothing before the first bit's return


def test_link_keeps_lines_apart_and_dead_lines_silent():
    link, sent, got = _loop(_WireBus(invert_line=4), dead=(9,))
    d4, d3 = int(link.delay[4]), int(link.delay[3])
    assert np.array_equal(got[4, d4:], 1 - sent[4, :sent.shape[1] - d4])
    assert np.array_equal(got[3, d3:], sent[3, :sent.shape[1] - d3])
    assert not got[9].any()


def test_link_rejects_a_latency_shorter_than_a_chunk():
    with pytest.raises(ValueError):
        training.Link(_Dut(), _WireBus(), base_latency_bits=16, chunk_words=8)


def test_link_rejects_a_garbled_code_on_the_pins():
    dut = _Dut()
    link = _Link(dut, _WireBus())
    dut.dtc.value = int(dut.dtc.value) ^ (1 << 13)            # bit 1's c1 flipped: no thermometer
    with pytest.raises(ValueError):
        link.step()


# ------------------------------------------------------------------------------------------------ the clock retry

def test_try_codes_order_and_clamp():
    assert training.try_codes() == [8, 7, 9, 6, 10]                 # start 8, then down before up
    assert training.try_codes(start=3, tries=3) == [3, 2, 4]
    assert training.try_codes(start=0, tries=4) == [0, 0, 1, 0]     # clamped at code 0
    assert training.try_codes(start=12, tries=3) == [12, 11, 12]    # and at code 12
    for start, tries in ((13, 3), (-1, 3), (8, 0)):
        with pytest.raises(ValueError):
            training.try_codes(start=start, tries=tries)


def test_rtl_start_codes_match_the_harness():
    """The RTL's start codes and try count are the harness's (training.TX_START, RX_START, CK_TRIES)."""
    top = (ROOT / "rtl" / "halswing_top.sv").read_text()
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert re.search(r"localparam logic \[3:0\] TX_START = 4'd(\d+);", top).group(1) == str(training.TX_START)
    assert re.search(r"localparam logic \[3:0\] RX_START = 4'd(\d+);", top).group(1) == str(training.RX_START)
    assert re.search(r"parameter int CK_TRIES = (\d+)", seq).group(1) == str(training.CK_TRIES)


def test_margin_middle_takes_the_upper_of_two():
    assert training.margin_middle(8, 8) == 8
    assert training.margin_middle(7, 8) == 8      # two middle codes: the upper, whichever side of 6
    assert training.margin_middle(4, 5) == 5
    assert training.margin_middle(6, 8) == 7
    assert training.margin_middle(5, 8) == 7
    with pytest.raises(ValueError):
        training.margin_middle(8, 7)
    with pytest.raises(ValueError):
        training.margin_middle(0, 13)


def test_decode_margin_known_words_and_garbled():
    assert training.decode_margin(0x0873) == {"level": 3, "window": (7, 8)}
    assert training.decode_margin(0x0662) == {"level": 2, "window": (6, 6)}
    assert training.decode_margin(0x0000) == {"level": 0, "window": None}
    for bad in (0x0783, 0x0D73, 0x1873, 0x0874, 0x0070):   # lo > hi, hi past 12, stray bits, no level
        with pytest.raises(ValueError):
            training.decode_margin(bad)


def test_rtl_margin_order_and_tie_match_the_harness():
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    for phase, off in ((1, "-5'sd1"), (2, "5'sd1"), (3, "-5'sd2"), (4, "5'sd2")):
        assert f"3'd{phase}:    roff = {off.rjust(6)};" in seq or f"3'd{phase}:    roff = {off};" in seq
    # levels 2 and 3: the upper middle (function mid_upper), as margin_middle, of the kept window that the window
    # walk's stage C reads after the sweep's last code, level 3 before level 2
    assert seq.count("half + 4'(odd ? 1 : 0)") == 1 and "function automatic logic [3:0] mid_upper(" in seq
    assert "tx_code[b_j]      <= b_h3 ? mid_upper(b_lo3, b_hi3) : mid_upper(b_lo2, b_hi2);" in seq


# ------------------------------------------------------------------------------------------------ the receiver centring

def test_decode_rxwin_known_words_and_garbled():
    assert training.decode_rxwin(0x4193) == {"window": (3, 9), "before": 4}
    assert training.decode_rxwin(0x6000) == {"window": None, "before": 6}       # no run: the code of before kept
    assert training.decode_rxwin(0x0100) == {"window": (0, 0), "before": 0}
    for bad in (0x4139, 0x41D3, 0x4393, 0xD193, 0x6093):   # lo > hi, hi past 12, stray bit, code past 12, no run
        with pytest.raises(ValueError):
            training.decode_rxwin(bad)
    assert training.a_rxwin(0) == 0x90 and training.a_rxwin(15) == 0x9F
    with pytest.raises(ValueError):
        training.a_rxwin(16)                                # the clocks' receivers are not centred


def test_rtl_steps_match_the_harness():
    """The sequencer's step numbers (STATUS's step fields) are the harness's (training.STEPS)."""
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    found = {int(n): name.lower() for name, n in re.findall(r"\bS_(\w+)\s*=\s*4'd(\d+)", seq)}
    assert found == training.STEPS
    assert training.STEPS[training.STEP_RXC] == "rxc" and training.STEPS[training.STEP_ALIGN] == "align"


def test_rx_middle_takes_the_lower_of_two():
    assert training.rx_middle(3, 9) == 6
    assert training.rx_middle(2, 9) == 5          # two middle codes: the lower, whichever side of 6
    assert training.rx_middle(7, 10) == 8
    assert training.rx_middle(0, 0) == 0
    with pytest.raises(ValueError):
        training.rx_middle(9, 3)
    with pytest.raises(ValueError):
        training.rx_middle(0, 13)


def test_centre_middle_takes_the_lower_of_two_but_the_upper_at_code_12():
    assert training.centre_middle(3, 9) == 6
    assert training.centre_middle(2, 9) == 5          # two middle codes: the lower
    assert training.centre_middle(0, 7) == 3          # a window from code 0: the lower (nearer the cut end)
    assert training.centre_middle(1, 12) == 7         # a window to code 12: the upper (nearer the cut end)
    assert training.centre_middle(2, 12) == 7
    assert training.centre_middle(0, 12) == 6
    assert training.centre_middle(12, 12) == 12
    for lo, hi in ((9, 3), (0, 13), (-1, 4)):
        with pytest.raises(ValueError):
            training.centre_middle(lo, hi)
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    # the RTL's rule is the same (function mid_clip), for RXC's least-count run and CKC's kept window
    assert "return half + 4'((odd && hi == 4'd12) ? 1 : 0);" in seq
    assert "if (b_v && b_er && b_hr) rxc[b_j] <= mid_clip(b_tlo, b_thi);" in seq
    assert "if (cw_found[g]) rxc[16+g] <= mid_clip(cw_lo[g], cw_hi[g]);" in seq
    assert "rxc[16+g]  <= mid_clip(c2_lo[g], c2_hi[g]);" in seq


def test_decode_rxstr_known_words_and_garbled():
    assert training.decode_rxstr(0x0532) == {"window": (2, 3), "count": 2}
    assert training.decode_rxstr(0x0100 | (7 << 4) | 4) == {"window": (4, 7), "count": 0}
    assert training.decode_rxstr((16 << 9) | 0x0111) == {"window": (1, 1), "count": 16}
    assert training.decode_rxstr(0x0000) == {"window": None, "count": None}
    # lo > hi, hi past 12, edges or a count without a run, a count past 16, bits 15:14
    for bad in (0x0139, 0x01D3, 0x0093, 0x0200, 0x0003, (17 << 9) | 0x0111, 0x4111, 0x8111):
        with pytest.raises(ValueError):
            training.decode_rxstr(bad)
    assert training.a_rxstr(0) == 0xA0 and training.a_rxstr(15) == 0xAF
    with pytest.raises(ValueError):
        training.a_rxstr(16)
    regs = (ROOT / "rtl" / "hs_regs.sv").read_text()
    assert "if (addr == 8'(8'hA0 + i)) rd = {2'd0, ts_best[i], rw_found[i], tw_hi[i], tw_lo[i]};" in regs


def test_stress_run_keeps_the_least_count_not_the_middle_of_the_passing_run():
    """The case the step is for (bit 8 at ss, the model's sends, the clock receiver 5 codes low): codes 0..8 pass
    at the trained clock, the stress counts fall to their least at code 2, so the kept code is 2, where the passing
    run's middle is 4."""
    passes = [True] * 9 + [False] * 4
    counts = [29, 20, 2, 7, 9, 13, 25, 31, 53, 0, 0, 0, 0]
    assert training.stress_run(passes, counts) == ((2, 2), 2)
    assert training.centre_middle(2, 2) == 2 and training.centre_middle(0, 8) == 4
    # a run of equal least counts: its middle (of two the lower); the widest such run, the first on a tie
    assert training.stress_run(passes, [5, 3, 3, 3, 3, 4, 3, 3, 9, 0, 0, 0, 0]) == ((1, 4), 3)
    assert training.stress_run(passes, [5, 3, 3, 4, 3, 3, 9, 9, 9, 0, 0, 0, 0]) == ((1, 2), 3)
    assert training.stress_run(passes, [5, 3, 3, 4, 9, 3, 3, 3, 9, 0, 0, 0, 0]) == ((5, 7), 3)
    # unequal counts in both orders: the least wins wherever it lies
    assert training.stress_run(passes, [1, 2] + [9] * 11) == ((0, 0), 1)
    assert training.stress_run(passes, [2, 1] + [9] * 11) == ((1, 1), 1)
    # a failing code breaks a run, and its count is not read
    gap = [True, True, False, True, True, True] + [False] * 7
    assert training.stress_run(gap, [0, 0, "x", 0, 0, 0] + [None] * 7) == ((3, 5), 0)
    # no stress count at all (every code error-free): the widest passing run, as before the stress checks
    assert training.stress_run(passes, [0] * 13) == ((0, 8), 0)
    # counts at or past the saturation (a stress check that most words fail: the clock, not the eye) are equal
    assert training.STR_SAT == 16
    assert training.stress_run(passes, [31, 29, 32, 30, 29, 31, 30, 29, 17, 0, 0, 0, 0]) == ((0, 8), 16)
    assert training.stress_run(passes, [31, 29, 15, 30, 29, 31, 30, 29, 17, 0, 0, 0, 0]) == ((2, 2), 15)
    assert training.stress_run([False] * 13, [0] * 13) == (None, None)


@pytest.mark.parametrize("passes, counts", [
    ([True] * 12, [0] * 13),                      # too short
    ([True] * 13, [0] * 12),
    ([True] * 13, [0] * 12 + [256]),              # past the checker's 8 bits
    ([True] * 13, [0] * 12 + [-1]),
    ([True] * 13, [0] * 12 + [1.5]),
    ([True] * 13, [0] * 12 + [None]),             # a count missing at a passing code
])
def test_stress_run_fails_on_garbled_input(passes, counts):
    with pytest.raises(ValueError):
        training.stress_run(passes, counts)


def test_rtl_rxc_stress_checks():
    """RXC's stress check in the RTL: one phase after a passing code, the clocks' receivers one code below the kept
    CKC window (clamped to 0), no early end in it, its count saturated at STR_SAT, and the kept code the middle
    (mid_clip) of the least-count run."""
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert "((state == S_RXC) && (mph == 3'd0) && |q_r[15:0]);" in seq
    assert "(rx_str && i >= 16) ? ck_slo[i % 2] :" in seq
    assert "ck_slo[g] = c2_kept[g] ? c2_lo[g] : cw_lo[g];" in seq
    assert "ck_slo[g] = (ck_slo[g] == 4'd0) ? 4'd0 : ck_slo[g] - 4'd1;" in seq
    assert "all_failed = &(~q_r | ~set_chk) && !rx_str;" in seq
    assert "return (n >= 8'(STR_SAT)) ? 5'(STR_SAT) : n[4:0];" in seq
    # the walk reads the stress count from the checkers' counts, which the clear leaves alone until the wait's last
    # word clock (after line 15's read at cyc = 15)
    assert "a_sc  <= sat_str(err_counts[wk_k]);" in seq
    assert "chk_clr      = chk_step && (cyc == t_clr - 16'd1);" in seq
    assert re.search(r"localparam int T_CLR_M\s*=\s*MWAIT \+ SYNC;", seq)
    assert re.search(r"parameter int STR_SAT\s*=\s*16\b", seq)
    assert "if (a_br && (!a_hr || a_sc < a_bs)) begin" in seq
    assert "if (b_v && b_er && b_hr) rxc[b_j] <= mid_clip(b_tlo, b_thi);" in seq
    assert "S_RXC:                        txsrc = 3'd2;" in seq


# ------------------------------------------------------------------------------------------------ the clock centring

def test_ck_middle_is_centre_middle():
    assert training.ck_middle(0, 11) == 5         # two middle codes: the lower
    assert training.ck_middle(3, 10) == 6
    assert training.ck_middle(1, 12) == 7         # to code 12: the upper
    assert training.ck_middle(12, 12) == 12
    with pytest.raises(ValueError):
        training.ck_middle(8, 7)
    with pytest.raises(ValueError):
        training.ck_middle(0, 13)


def test_ckc_second_sweep_rule():
    """The second sweep: one code up where the first window starts at 0 and ends below 12, one down where it ends at
    12 and starts above 0, none otherwise (or at the end of the transmitter's codes)."""
    assert training.ckc_second_tx((0, 10), 7) == 8
    assert training.ckc_second_tx((2, 12), 7) == 6
    assert training.ckc_second_tx((0, 12), 7) is None
    assert training.ckc_second_tx((2, 9), 7) is None
    assert training.ckc_second_tx(None, 7) is None
    assert training.ckc_second_tx((0, 10), 12) is None
    assert training.ckc_second_tx((3, 12), 0) is None
    with pytest.raises(ValueError):
        training.ckc_second_tx((5, 4), 7)
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert ("ck_need[g] = cw_found[g] && (((cw_lo[g] == 4'd0) && (cw_hi[g] != 4'd12) && (tx_code[16+g] != 4'd12)) ||"
            in seq)
    assert "tx_code[16+g] <= (cw_lo[g] == 4'd0) ? tx_code[16+g] + 4'd1 : tx_code[16+g] - 4'd1;" in seq


def test_ckc_keeps_second_by_radius_then_fewer_ends():
    assert training.window_radius((0, 10)) == 5 and training.window_radius((1, 12)) == 5
    assert training.window_radius((3, 3)) == 0
    assert training.ckc_keeps_second((0, 10), (0, 12))          # radius 6 against 5
    assert not training.ckc_keeps_second((0, 10), (1, 12))      # radius 5 both, one end each: the first kept
    assert training.ckc_keeps_second((0, 8), (3, 11))           # radius 4 both, the second reaches no end
    assert not training.ckc_keeps_second((3, 11), (0, 8))       # (and in the other order, the first stays)
    assert not training.ckc_keeps_second((0, 11), (5, 12))      # radius 5 against 3
    assert not training.ckc_keeps_second((0, 4), None)          # no run in the second sweep
    assert training.ckc_keeps_second((0, 4), (3, 9))
    with pytest.raises(ValueError):
        training.ckc_keeps_second(None, (3, 9))
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert "((radius(c2_lo[g], c2_hi[g]) > radius(cw_lo[g], cw_hi[g])) ||" in seq
    assert "(clips(c2_lo[g], c2_hi[g]) < clips(cw_lo[g], cw_hi[g]))));" in seq


def test_decode_ckwin_known_words_and_garbled():
    flags = {"second_ran": False, "second_up": False, "second_kept": False}
    assert training.decode_ckwin(0x51B0) == {"window": (0, 11), "before": 5, **flags}
    assert training.decode_ckwin(0x4000) == {"window": None, "before": 4, **flags}   # no run: the code of before kept
    assert training.decode_ckwin(0x5FB0) == {"window": (0, 11), "before": 5, "second_ran": True, "second_up": True,
                                             "second_kept": True}
    assert training.decode_ckwin(0x53C2)["second_ran"] and not training.decode_ckwin(0x53C2)["second_up"]
    for bad in (0x4139, 0x41D3, 0xD193, 0x6093, 0x55B0, 0x59B0, 0x4200):   # ... up or kept without ran, ran
        with pytest.raises(ValueError):                                     # without a first run
            training.decode_ckwin(bad)
    assert training.decode_ckwin2(0x7193) == {"window": (3, 9), "ctx_tx": 7}
    assert training.decode_ckwin2(0x8000) == {"window": None, "ctx_tx": 8}
    assert training.a_ckwin2(0) == 0x0C and training.a_ckwin2(1) == 0x0D
    with pytest.raises(ValueError):
        training.a_ckwin2(2)
    assert training.a_ckwin(0) == 0x0A and training.a_ckwin(1) == 0x0B
    for bad in (2, -1, 16):
        with pytest.raises(ValueError):
            training.a_ckwin(bad)
    regs = (ROOT / "rtl" / "hs_regs.sv").read_text()
    assert "8'h0A: rd = {ck_pre[0], c2_kept[0], c2_up[0], c2_ran[0], cw_found[0], cw_hi[0], cw_lo[0]};" in regs
    assert "8'h0B: rd = {ck_pre[1], c2_kept[1], c2_up[1], c2_ran[1], cw_found[1], cw_hi[1], cw_lo[1]};" in regs
    assert "8'h0C: rd = {ck_tx0[0], 3'd0, c2_found[0], c2_hi[0], c2_lo[0]};" in regs
    assert "8'h0D: rd = {ck_tx0[1], 3'd0, c2_found[1], c2_hi[1], c2_lo[1]};" in regs
    assert "assign ckf   = {10'd0, cc_fail, tx_fail[17:16], rx_fail[17:16]};" in regs


def _rtl_order(seq):
    """The steps in the order the sequencer's next-step case runs them, from S_IDLE (a step's one successor)."""
    nxt = dict(re.findall(r"^\s*S_(\w+):\s+if \(.*\) nstate = S_(\w+);", seq, re.M))
    order, step = [], nxt["IDLE"]
    while step in nxt and step.lower() not in order and step != "FIN":
        order.append(step.lower())
        step = nxt[step]
    return order


def test_rtl_step_order_matches_the_harness():
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert _rtl_order(seq) == list(training.STEP_ORDER)
    # the order's reader sees a swapped pair
    swapped = seq.replace("nstate = S_CKC;", "nstate = S_TMP;").replace("nstate = S_DTX2;", "nstate = S_CKC;")
    swapped = swapped.replace("nstate = S_TMP;", "nstate = S_DTX2;")
    assert _rtl_order(swapped) != list(training.STEP_ORDER)


def test_rtl_fail_takes_every_fail_bit():
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    assert "fail <= |(rx_fail | tx_fail) | |rc_fail | |cc_fail;" in seq
    assert "if (state == S_CKC && tx_eval && cur == 4'd12 && !cks) cc_fail <= ~ncw_found;" in seq
