"""Known-answer tests of halswing.sim.waves and halswing.measure (fast: no simulator)."""
import sys
from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from halswing import measure as ms  # noqa: E402
from halswing.sim.waves import read_wrdata  # noqa: E402

UI = 125e-12
PS = 1e-12


def edges(times, t_end, lo=0.0, hi=1.0, tr=4 * PS, dt=1 * PS, start_high=False):
    """A wave that toggles at each of `times` with a linear edge of tr centred on it, sampled every dt.

    Each crossing of (lo + hi) / 2 lies exactly at its toggle time.
    """
    level = [hi if start_high else lo]
    knots_t, knots_v = [0.0], [level[0]]
    for tc in times:
        new = lo if level[-1] == hi else hi
        knots_t += [tc - tr / 2, tc + tr / 2]
        knots_v += [level[-1], new]
        level.append(new)
    knots_t.append(t_end)
    knots_v.append(level[-1])
    t = np.arange(0.0, t_end + dt / 2, dt)
    return t, np.interp(t, knots_t, knots_v)


def nrz(bits, ui=UI, lo=0.0, hi=1.0, tr=4 * PS, dt=1 * PS):
    """NRZ of `bits`, bit k in [k ui, (k + 1) ui), edges centred on the bit boundaries."""
    bits = np.asarray(bits)
    k = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    return edges(k * ui, len(bits) * ui, lo, hi, tr, dt, start_high=bool(bits[0]))


# ------------------------------------------------------------------------------------------------ patterns

def test_prbs7_known_start():
    # a[k] = a[k-6] ^ a[k-7] from seven ones: the recurrence written out for k = 7..34 (each bit the XOR of the bits
    # six and seven before it), in groups of seven
    start = "1111111" "0000001" "0000011" "0000101" "0001111"
    assert "".join(map(str, ms.prbs7(35))) == start


def test_prbs7_matches_register_form():
    state, out = 0x5A, []
    for _ in range(300):
        out.append(state >> 6)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    assert np.array_equal(ms.prbs7(300, 0x5A), out)


def test_prbs7_period_127():
    a = ms.prbs7(3 * 127)
    assert np.array_equal(a[:254], a[127:])
    assert all(not np.array_equal(a[:127], a[d:d + 127]) for d in range(1, 127))
    assert a[:127].sum() == 64  # 64 ones, 63 zeros a period
    assert ms.prbs7(127, 0x01).tolist() in [np.roll(a[:127], -d).tolist() for d in range(127)]


@pytest.mark.parametrize("state", [0, 128, -1])
def test_prbs7_bad_state(state):
    with pytest.raises(ValueError):
        ms.prbs7(10, state)


def test_lane_pattern():
    p = ms.lane_pattern()
    assert len(p) == 383 and p.dtype == np.uint8
    assert np.array_equal(p[:255], ms.prbs7(255))
    assert p[255:319].min() == 1 and p[319:].max() == 0 and len(p[319:]) == 64


# ------------------------------------------------------------------------------------------------ read_wrdata

# As ngspice 45 writes `wrdata f v(rxd0) rxd1 idd i(vdd)` with wr_singlescale and wr_vecnames
GOOD = """ time            v(rxd0)         rxd1            idd             i(vdd)         
 0.00000000e+00  0.00000000e+00  7.00000000e-01  7.00000000e-04 -7.00000000e-04 
 1.00000000e-13  6.99930007e-09  7.00000000e-01  7.00000000e-04 -7.00000000e-04 
 2.00000000e-13  1.39986002e-08  6.90000000e-01  7.10000000e-04 -7.10000000e-04 
"""


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata_good(tmp_path):
    d = read_wrdata(write(tmp_path, GOOD), ["rxd0", "V(RXD1)", "idd", "vdd#branch", "i(vdd)"])
    assert np.allclose(d["time"], [0, 1e-13, 2e-13], rtol=0, atol=1e-20)
    assert np.allclose(d["rxd0"], [0, 6.99930007e-09, 1.39986002e-08])
    assert np.allclose(d["V(RXD1)"], [0.7, 0.7, 0.69])
    assert d["idd"][2] == pytest.approx(7.1e-4) and d["vdd#branch"][2] == pytest.approx(-7.1e-4)
    assert np.array_equal(d["i(vdd)"], d["vdd#branch"])


def test_read_wrdata_exact_name_wins(tmp_path):
    text = " time v(a) a\n 0 1 2\n 1 3 4\n"
    d = read_wrdata(write(tmp_path, text), ["a", "v(a)"])
    assert d["a"].tolist() == [2, 4] and d["v(a)"].tolist() == [1, 3]


BAD = {
    "missing_column": GOOD,  # asks for rxd7 below
    "ragged": GOOD.replace(" 6.90000000e-01  7.10000000e-04", " 6.90000000e-01"),
    "header_short": GOOD.replace("rxd1            ", ""),  # every row one field longer than the header
    "ragged_long": GOOD.replace(" 6.90000000e-01  7.10000000e-04", " 6.90000000e-01  1.0  7.10000000e-04"),
    "space_in_name": " time v(a) -i(vdd)\n 0 0.1\n 1 0.1\n",  # what `wrdata f v(a) -i(vdd)` wrote here
    "non_numeric": GOOD.replace("6.90000000e-01", "6.9000000Oe-01"),
    "nan": GOOD.replace("6.90000000e-01", "nan"),
    "time_repeats": GOOD.replace("2.00000000e-13", "1.00000000e-13"),
    "time_falls": GOOD.replace("2.00000000e-13", "0.50000000e-13"),
    "header_only": GOOD.splitlines()[0] + "\n",
    "empty": "",
    "no_header": "\n".join(GOOD.splitlines()[1:]) + "\n",
    "two_time_columns": " time v(rxd0) time rxd1\n 0 0 0 0\n 1 1 1 1\n",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_read_wrdata_refuses(tmp_path, case):
    names = ["rxd7"] if case == "missing_column" else ["rxd0"] if "rxd0" in BAD[case] else ["v(a)"]
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, BAD[case]), names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "nothing.txt", ["rxd0"])


# ------------------------------------------------------------------------------------------------ crossings

def test_crossings_interpolate_both_edges():
    # a 0 -> 1 ramp over 100 ps then 1 -> 0 over 10 ps, sampled every 10 ps: crossings of 0.23 at 23 and 107.7 ps
    t = np.arange(0, 301, 10) * PS
    v = np.interp(t, [0, 100 * PS, 100 * PS + 100 * PS, 210 * PS], [0, 1, 1, 0])
    tc = ms.crossings(t, v, 0.23, 0, 300 * PS)
    assert tc == pytest.approx([23 * PS, 207.7 * PS], abs=1e-6 * PS)


# ------------------------------------------------------------------------------------------------ sample_phase

@pytest.mark.parametrize("phases, expect", [
    ((10, 40), 87.5),    # wide gap wraps: 40 -> 135
    ((10, 95), 52.5),    # wide gap inside: 10 -> 95
    ((5, 120), 62.5),    # crossings by both ends of the period
    ((60, 70), 2.5),     # the middle of the wide gap lies past the period's end
])
def test_sample_phase(phases, expect):
    times = sorted(k * UI + p * PS for k in range(2, 40) for p in phases)
    t, v = edges(times, 41 * UI)
    assert ms.sample_phase(t, v, 0.5, UI, 0, 41 * UI) == pytest.approx(expect * PS, abs=1e-3 * PS)


def test_sample_phase_uses_window_only():
    early = [k * UI + 10 * PS for k in range(1, 20)]
    late = [k * UI + 70 * PS for k in range(20, 40)]
    t, v = edges(early + late, 41 * UI)
    assert ms.sample_phase(t, v, 0.5, UI, 20 * UI, 41 * UI) == pytest.approx(7.5 * PS, abs=1e-3 * PS)
    assert ms.sample_phase(t, v, 0.5, UI, 0, 19.9 * UI) == pytest.approx(72.5 * PS, abs=1e-3 * PS)


def test_sample_phase_no_crossing():
    t = np.arange(0, 1000) * PS
    with pytest.raises(ValueError):
        ms.sample_phase(t, np.full_like(t, 0.3), 0.35, UI, 0, t[-1])


# ------------------------------------------------------------------------------------------------ sample

def test_sample():
    t = np.arange(0, 1001) * PS
    v = 0.35 + 0.06 * np.sin(2 * np.pi * t / (400 * PS))
    bits = ms.sample(t, v, 0.35, [100 * PS, 300 * PS, 500.5 * PS, 700.5 * PS])
    assert bits.tolist() == [1, 0, 1, 0] and bits.dtype == np.uint8
    assert ms.sample(t, v, 0.28, [300 * PS]).tolist() == [1]  # 0.29 V at the trough
    with pytest.raises(ValueError):
        ms.sample(t, v, 0.35, [1001 * PS])


# ------------------------------------------------------------------------------------------------ align

def received_streams(sent, slot, latency, pre_seed=3, tail=12):
    """Streams as the lane gives them: serial r = preamble (latency bits) + sent + tail, r[4k + j] in stream slot[j]."""
    rng = np.random.default_rng(pre_seed)
    r = np.concatenate([rng.integers(0, 2, latency), sent, rng.integers(0, 2, tail)]).astype(np.uint8)
    r = r[:len(r) // 4 * 4]
    streams = [None] * 4
    for j, s in enumerate(slot):
        streams[s] = r[j::4].copy()
    return streams


def phase_order(slot, latency):
    """Which stream carries sent bits n % 4 == p: sent[n] is r[n + latency], in slot (n + latency) % 4."""
    return tuple(slot[(p + latency) % 4] for p in range(4))


@pytest.mark.parametrize("slot, latency", [
    ((0, 1, 2, 3), 0),     # the first alignment tried
    ((3, 2, 1, 0), 40),    # the last alignment tried (latency = max_latency)
    ((2, 0, 3, 1), 17),
    ((1, 3, 0, 2), 22),
])
def test_align_finds_order_and_latency(slot, latency):
    sent = ms.lane_pattern()
    a = ms.align(sent, received_streams(sent, slot, latency), max_latency=40)
    assert (a.latency, a.order, a.bit_errors, a.bits_checked) == (latency, phase_order(slot, latency), 0, 383)


def test_align_counts_errors():
    sent = ms.lane_pattern()
    streams = received_streams(sent, (2, 0, 3, 1), 9)
    for s, k in [(0, 10), (1, 50), (3, 90), (3, 91), (2, 5)]:
        streams[s][k] ^= 1
    a = ms.align(sent, streams, max_latency=40)
    assert (a.latency, a.bit_errors, a.bits_checked) == (9, 5, 383)
    # a search past the end of the streams must not prefer comparing nothing (no errors) to the real fit
    a = ms.align(sent, streams, max_latency=600)
    assert (a.latency, a.bit_errors, a.bits_checked) == (9, 5, 383)


def test_align_short_streams_say_so():
    sent = ms.lane_pattern()
    streams = [s[:-3] for s in received_streams(sent, (1, 0, 3, 2), 5, tail=0)]  # 12 bits never received
    a = ms.align(sent, streams, max_latency=20)
    assert (a.latency, a.bit_errors, a.bits_checked) == (5, 0, 383 - 12)


def test_align_checked_part_of_sent():
    # the bench's bits: a preamble (46 bits here, not a whole frame), the checked pattern, a tail; the streams
    # start 4 bits after the first sent bit
    sent = np.concatenate([ms.prbs7(127)[-46:], ms.lane_pattern(), ms.prbs7(24, 0x35)])
    slot = (3, 1, 0, 2)
    r = sent[4:4 + 440]
    streams = [None] * 4
    for j, s in enumerate(slot):
        streams[s] = r[j::4].copy()
    checked = slice(46, 46 + 383)
    a = ms.align(sent, streams, max_latency=48, checked=checked)
    # sent[46] is r[42]; sent bit n sits in slot (n - 4) % 4
    assert (a.latency, a.bit_errors, a.bits_checked) == (42, 0, 383)
    assert a.order == tuple(slot[(p - 4) % 4] for p in range(4))
    streams[slot[1]][20] ^= 1   # r[81] = sent[85], a checked bit
    streams[slot[2]][1] ^= 1    # r[6] = sent[10], preamble: not counted
    a = ms.align(sent, streams, max_latency=48, checked=checked)
    assert (a.latency, a.bit_errors, a.bits_checked) == (42, 1, 383)
    mask = np.zeros(len(sent), bool)
    mask[checked] = True
    assert ms.align(sent, streams, max_latency=48, checked=mask) == a
    mask[85] = False            # a hole in the checked bits: the flipped bit is no longer counted
    hole = ms.align(sent, streams, max_latency=48, checked=mask)
    assert (hole.latency, hole.bit_errors, hole.bits_checked) == (42, 0, 382)


def test_align_one_interleave_not_four():
    # rxd2 one frame late against the others: no single interleave is error-free unless a skew is allowed.
    # The runs of ones and zeros still match, so the strict fit counts errors (about half of rxd2's PRBS bits)
    # instead of finding no latency.
    sent = ms.lane_pattern()
    streams = received_streams(sent, (0, 1, 2, 3), 8)
    streams[2] = np.concatenate([[1], streams[2]]).astype(np.uint8)
    strict = ms.align(sent, streams, max_latency=40)
    assert strict.skew == (0, 0, 0, 0) and 16 <= strict.bit_errors < 0.1 * 383
    a = ms.align(sent, streams, max_latency=40, max_skew=1)
    assert (a.latency, a.skew, a.bit_errors, a.bits_checked) == (8, (0, 0, 1, 0), 0, 383)


def test_align_noise_raises():
    sent = ms.lane_pattern()
    rng = np.random.default_rng(7)
    with pytest.raises(ValueError):
        ms.align(sent, [rng.integers(0, 2, 110) for _ in range(4)], max_latency=40)


def test_align_bad_input_raises():
    sent = ms.lane_pattern()
    streams = received_streams(sent, (0, 1, 2, 3), 0)
    with pytest.raises(ValueError):
        ms.align(sent, streams[:3], max_latency=10)
    with pytest.raises(ValueError):
        ms.align(sent, streams[:3] + [streams[3] * 0.7], max_latency=10)  # volts, not bits
    with pytest.raises(ValueError):
        ms.align(sent, [s[:20] for s in streams], max_latency=10)  # less than half the pattern received


def test_align_latency_beyond_search_raises():
    sent = ms.lane_pattern()
    with pytest.raises(ValueError):
        ms.align(sent, received_streams(sent, (0, 1, 2, 3), 30), max_latency=20)


# ------------------------------------------------------------------------------------------------ swing

def test_swing_pp_sine():
    t = np.arange(0, 4001) * 0.25 * PS
    v = 0.35 + 0.060 * np.sin(2 * np.pi * t / (250 * PS))
    assert ms.swing_pp(t, v, 0, t[-1]) == pytest.approx(0.120, abs=1e-6)
    assert ms.swing_pp(t, v, 0, 62.5 * PS) == pytest.approx(0.060, abs=1e-6)  # a quarter period: 0 to +60 mV


def test_swing_pp_window_ends_interpolated():
    t = np.array([0, 10, 20]) * PS
    v = np.array([0.0, 1.0, 0.0])
    assert ms.swing_pp(t, v, 2.5 * PS, 7.5 * PS) == pytest.approx(0.5)


@pytest.mark.parametrize("t0, t1", [(5 * PS, 5 * PS), (8 * PS, 2 * PS), (-50 * PS, 10 * PS), (0, 40 * PS)])
def test_swing_pp_bad_window(t0, t1):
    t = np.array([0, 10, 20]) * PS
    with pytest.raises(ValueError):
        ms.swing_pp(t, np.array([0.0, 1.0, 0.0]), t0, t1)


# ------------------------------------------------------------------------------------------------ eye width

@pytest.mark.parametrize("signs", [(+1, -1), (-1, +1)])
def test_eye_width_jittered_edges(signs):
    # every UI boundary toggles, alternately 10 ps late and 10 ps early: two clusters at +-10 ps
    times = [k * UI + signs[k % 2] * 10 * PS for k in range(1, 60)]
    t, v = edges(times, 61 * UI, lo=0.29, hi=0.41)
    assert ms.eye_width_ui(t, v, 0.35, UI, 0, 61 * UI) == pytest.approx(1 - 20 / 125, abs=1e-6)


@pytest.mark.parametrize("phases, expect", [((0, 30, 50), 75), ((0, 75, 95), 75), ((0, 20, 95), 75)])
def test_eye_width_picks_widest_gap(phases, expect):
    times = sorted(k * UI + p * PS for k in range(1, 30) for p in phases)
    t, v = edges(times, 31 * UI)
    assert ms.eye_width_ui(t, v, 0.5, UI, 0, 31 * UI) == pytest.approx(expect / 125, abs=1e-6)


def test_eye_width_threshold_matters():
    # slow rise (40 ps) and fast fall (4 ps), both centred on the same times: off-centre thresholds spread them
    bits = ms.prbs7(200)
    t, v = nrz(bits, tr=4 * PS)
    rise = np.interp(t, *_slow_rise_knots(bits))
    assert ms.eye_width_ui(t, v, 0.5, UI, 0, t[-1]) == pytest.approx(1.0)
    # a 40 ps rise through 0.25 crosses 10 ps early; the fast fall crosses 1 ps late: gap 125 - 11 ps
    assert ms.eye_width_ui(t, rise, 0.25, UI, 0, t[-1]) == pytest.approx(1 - 11 / 125, abs=1e-6)


def _slow_rise_knots(bits):
    kt, kv, level = [0.0], [float(bits[0])], bits[0]
    for k in range(1, len(bits)):
        if bits[k] != level:
            tr = 40 * PS if bits[k] else 4 * PS
            kt += [k * UI - tr / 2, k * UI + tr / 2]
            kv += [float(level), float(bits[k])]
            level = bits[k]
    kt.append(len(bits) * UI)
    kv.append(float(level))
    return kt, kv


def test_eye_width_no_crossing_raises():
    t = np.arange(0, 2000) * PS
    with pytest.raises(ValueError):
        ms.eye_width_ui(t, np.full_like(t, 0.41), 0.35, UI, 0, t[-1])


# ------------------------------------------------------------------------------------------------ eye height

def test_eye_height():
    bits = ms.prbs7(100)
    t, v = nrz(bits, lo=0.29, hi=0.41, tr=20 * PS)
    mid = UI / 2
    assert ms.eye_height(t, v, UI, mid, 0, t[-1], 0.35) == pytest.approx(0.12, abs=1e-9)
    # dent one high bit to 0.38 and one low bit to 0.31: the worst of each side sets the opening, in either order
    v2 = v.copy()
    hi_bit, lo_bit = int(np.nonzero(bits == 1)[0][3]), int(np.nonzero(bits == 0)[0][-4])
    v2[np.abs(t - (hi_bit * UI + mid)) < 30 * PS] = 0.38
    assert ms.eye_height(t, v2, UI, mid, 0, t[-1], 0.35) == pytest.approx(0.38 - 0.29, abs=1e-9)
    v2[np.abs(t - (lo_bit * UI + mid)) < 30 * PS] = 0.31
    assert ms.eye_height(t, v2, UI, mid, 0, t[-1], 0.35) == pytest.approx(0.38 - 0.31, abs=1e-9)
    # sampling on the edges instead of the middle gives a smaller opening
    assert ms.eye_height(t, v, UI, 5 * PS, 0, t[-1], 0.35) < 0.12


def test_eye_height_one_sided_raises():
    t, v = nrz(np.ones(20), lo=0.29, hi=0.41)
    with pytest.raises(ValueError):
        ms.eye_height(t, v, UI, UI / 2, 0, t[-1], 0.35)


# ------------------------------------------------------------------------------------------------ energy

def test_energy_constant_currents():
    t = np.linspace(0, 10e-9, 11)
    # E_data = 0.7 V * 1 mA * 10 ns = 7 pJ, E_clock = 14 pJ, over 80 bits
    e = ms.energy_pj_per_bit(t, np.full(11, 1e-3), np.full(11, 2e-3), 0.7, 0, 10e-9, 80)
    assert (e.data, e.clock) == (pytest.approx(7.0 / 80), pytest.approx(14.0 / 8 / 80))
    assert e.per_bit == pytest.approx((7.0 + 14.0 / 8) / 80)
    per_bit, data, clock = e
    assert per_bit == pytest.approx(data + clock)
    swapped = ms.energy_pj_per_bit(t, np.full(11, 2e-3), np.full(11, 1e-3), 0.7, 0, 10e-9, 80)
    assert swapped.per_bit == pytest.approx((14.0 + 7.0 / 8) / 80)


def test_energy_ramp_and_window():
    # i = 1 mA * t / 10 ns sampled every 1 ns; over [2.5, 7.5] ns the charge is 0.5 mA * 5 ns = 2.5 pC
    t = np.linspace(0, 10e-9, 11)
    i = 1e-3 * t / 10e-9
    e = ms.energy_pj_per_bit(t, i, i, 1.0, 2.5e-9, 7.5e-9, 10)
    assert e.data == pytest.approx(0.25) and e.per_bit == pytest.approx((2.5 + 2.5 / 8) / 10)


def test_energy_wrong_sign_raises():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        ms.energy_pj_per_bit(t, np.full(11, -1e-3), np.full(11, 2e-3), 0.7, 0, 10e-9, 80)  # i(v), not -i(v)
    with pytest.raises(ValueError):
        ms.energy_pj_per_bit(t, np.full(11, 1e-3), np.full(11, -2e-3), 0.7, 0, 10e-9, 80)
    with pytest.raises(ValueError):
        ms.energy_pj_per_bit(t, np.full(11, 1e-3), np.full(11, 2e-3), 0.7, 0, 10e-9, 0)
    with pytest.raises(ValueError):
        ms.energy_pj_per_bit(t, np.full(11, 1e-3), np.full(11, 2e-3), 0.7, 5e-9, 5e-9, 80)


# ------------------------------------------------------------------------------------------------ plot

def test_plot_eye_writes_small_png(tmp_path):
    t, v = nrz(ms.lane_pattern(), lo=0.29, hi=0.41, tr=20 * PS)
    path = tmp_path / "eye.png"
    ms.plot_eye(t, v, UI, 4 * UI, t[-1], 0.35, path, "rxpad, tt")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 1000 < len(data) <= 150_000


def test_plot_eye_empty_window_raises(tmp_path):
    t, v = nrz(ms.prbs7(20))
    with pytest.raises(ValueError):
        ms.plot_eye(t, v, UI, 10 * UI, 10 * UI, 0.5, tmp_path / "eye.png", "empty")


def test_supply_energy_known_answer_and_sign():
    t = np.linspace(0, 1e-9, 1001)
    i = np.where(t < 0.5e-9, 2e-3, 0.0)  # 2 mA for the first half: 0.7 V * 2 mA * 0.5 ns = 0.7 pJ
    assert ms.supply_energy_pj(t, i, 0.7, 0.0, 1e-9) == pytest.approx(0.7, rel=2e-3)
    assert ms.supply_energy_pj(t, i, 0.7, 0.5e-9, 1e-9) == pytest.approx(0.0, abs=2e-3)
    assert ms.supply_energy_pj(t, -i, 0.7, 0.0, 1e-9) == pytest.approx(-0.7, rel=2e-3)


def test_supply_energy_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        ms.supply_energy_pj(t, np.ones(10), 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        ms.supply_energy_pj(t, np.ones(11), 0.7, 0, 2e-9)
    with pytest.raises(ValueError):
        ms.supply_energy_pj(t, np.full(11, np.nan), 0.7, 0, 1e-9)
