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
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    # the RTL's rule is the same (function mid_lower, of the kept receiver window that the window walk's stage C
    # reads after the sweep's last code)
    assert "return 4'(({1'b0, lo} + {1'b0, hi}) >> 1);" in seq
    assert "if (b_v && b_er && b_hr) rxc[b_j] <= mid_lower(b_lor, b_hir);" in seq


# ------------------------------------------------------------------------------------------------ the clock centring

def test_ck_middle_takes_the_lower_of_two():
    assert training.ck_middle(0, 11) == 5         # two middle codes: the lower, whichever side of 6
    assert training.ck_middle(3, 10) == 6
    assert training.ck_middle(2, 8) == 5
    assert training.ck_middle(12, 12) == 12
    with pytest.raises(ValueError):
        training.ck_middle(8, 7)
    with pytest.raises(ValueError):
        training.ck_middle(0, 13)
    seq = (ROOT / "rtl" / "hs_sequencer.sv").read_text()
    # the RTL's rule is the same: the level-1 tracker's window of the clock (b_ec), its lower middle
    assert "if (b_v && b_ec && b_h1 && b_j[0] == 1'(g)) rxc[16+g] <= mid_lower(b_lo1, b_hi1);" in seq


def test_decode_ckwin_known_words_and_garbled():
    assert training.decode_ckwin(0x51B0) == {"window": (0, 11), "before": 5}
    assert training.decode_ckwin(0x4000) == {"window": None, "before": 4}       # no run: the code of before kept
    for bad in (0x4139, 0x41D3, 0x4393, 0xD193, 0x6093):
        with pytest.raises(ValueError):
            training.decode_ckwin(bad)
    assert training.a_ckwin(0) == 0x0A and training.a_ckwin(1) == 0x0B
    for bad in (2, -1, 16):
        with pytest.raises(ValueError):
            training.a_ckwin(bad)
    regs = (ROOT / "rtl" / "hs_regs.sv").read_text()
    assert "8'h0A: rd = {ck_pre[0], 3'd0, cw_found[0], cw_hi[0], cw_lo[0]};" in regs
    assert "8'h0B: rd = {ck_pre[1], 3'd0, cw_found[1], cw_hi[1], cw_lo[1]};" in regs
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
    assert "if (state == S_CKC && tx_eval && cur == 4'd12) cc_fail <= ~ncw_found;" in seq
