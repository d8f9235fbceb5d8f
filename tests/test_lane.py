"""The lane bench's own measures that are not in halswing.measure: the line's capacitance at a corner, the header's
parameters, and the stimulus's phases (exactly one branch of the mux open at every instant)."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from halswing import deck, lane, measure
from halswing.sim import ngspice


def setup_with(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return ngspice.Setup(header, tmp_path / "cells.spice", tmp_path, 0.7)


def test_line_capacitance_known_answer(tmp_path):
    if not deck.channel_netlist().exists():
        pytest.fail("build/channel/channel.spice is missing: run `make channel` first")
    tt = lane.line_capacitance(setup_with(tmp_path, ".param cap_scale=1.0\n.param res_scale=1.0\n"))
    # 2 mm at 0.2 pF/mm to ground, 2 x 0.03 pF/mm to the neighbours, two 150 fF bumps: 0.82 pF.
    assert tt == pytest.approx(0.82e-12, rel=0.01, abs=0)
    ss = lane.line_capacitance(setup_with(tmp_path, ".param res_scale=1.15\n.param cap_scale=1.15\n"))
    assert ss == pytest.approx(1.15 * tt, rel=1e-9, abs=0)


def test_header_param_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        lane.header_param(setup_with(tmp_path, ".param res_scale=1.0\n"), "cap_scale")
    with pytest.raises(ValueError):
        lane.header_param(setup_with(tmp_path, ".param cap_scale=one\n"), "cap_scale")
    assert lane.header_param(setup_with(tmp_path, ".param wire_scale=2.0\n.param cap_scale=0.85\n"), "cap_scale") == 0.85


def level_at(lines, name, t):
    """The level of the kit inverter's output `name` at time t: the complement of its PWL input."""
    src = next(line for line in lines if line.startswith(f"v{name} "))
    nums = [float(x) for x in src[src.index("pwl(") + 4:src.rindex(")")].split() if x != "+"]
    times, values = np.array(nums[0::2]), np.array(nums[1::2])
    return 0.7 - np.interp(t, times, values)


def test_phases_open_one_branch_at_every_instant():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 4, dtype=np.uint8)
    t_start = 8 * measure.UI
    lines = lane.serial_stimulus(bits, t_start, t_start + len(bits) * measure.UI, 0.7, which=("data",))
    for t in np.arange(0.0, t_start + len(bits) * measure.UI, measure.UI / 4):
        p = [level_at(lines, f"ph{i}", t) > 0.35 for i in range(4)]
        open_branches = [i for i in range(4) if p[i] and not p[(i + 1) % 4]]
        if any(abs(t - (k * measure.UI)) < deck.EDGE for k in range(80)):
            continue  # during a phase edge
        assert len(open_branches) == 1, (t, p)
    # Bit n's window opens at t_start + n*UI with branch n % 4; txd_i then carries bit n (set 1.5 UI before).
    for n in range(len(bits)):
        t = t_start + (n + 0.5) * measure.UI
        p = [level_at(lines, f"ph{i}", t) > 0.35 for i in range(4)]
        assert [i for i in range(4) if p[i] and not p[(i + 1) % 4]] == [n % 4]
        assert (level_at(lines, f"txd{n % 4}", t) > 0.35) == bool(bits[n])


# ---------------------------------------------------------------------------------------------------- start levels

def test_start_levels_known_and_defaults():
    assert lane.start_levels({"data": 0.30, "clock": 0.36, "data_swing": 0.11, "clock_swing": 0.09}, 0.7) == \
        (0.30, 0.36, 0.11, 0.09)
    assert lane.start_levels({"data": 0.36, "clock": 0.30}, 0.7) == (0.36, 0.30, lane.DEFAULT_SWING, lane.DEFAULT_SWING)
    assert 0.01 < lane.DEFAULT_SWING < 0.06


@pytest.mark.parametrize("levels", [None, {"data": 0.3}, {"clock": 0.3}, {"data": "high", "clock": 0.3},
                                    {"data": 0.3, "clock": 0.8}, {"data": -0.1, "clock": 0.3},
                                    {"data": float("nan"), "clock": 0.3}, {"data": 0.3, "clock": 0.3, "data_swing": 0}])
def test_start_levels_refuses(levels):
    with pytest.raises(ValueError):
        lane.start_levels(levels, 0.7)


REAL_TRANSMIT_START = lane.transmit_start  # the deck tests below replace it (no_transmit_start)


@pytest.fixture(autouse=True)
def no_transmit_start(monkeypatch):
    """The deck tests only read decks: transmit_start's operating point (an ngspice run) is replaced by a stand-in
    that records the pads it was given."""
    calls = []

    def stand_in(setup, stimulus, drivers, pads, name="tx_start", supplies=None):
        calls.append(dict(pads))
        return [".ic v(xdut.xtx.xdrv.pg)=0.7"]
    monkeypatch.setattr(lane, "transmit_start", stand_in)

    def receive_stand_in(setup, codes, name="rx_start"):
        calls.append({"rx_codes": sorted(set(codes))})
        return {c: {"net15": 0.3 + 0.01 * c, "net13": 0.68, "ib": 0.25} for c in codes}
    monkeypatch.setattr(deck, "receive_states", receive_stand_in)
    return calls


def deck_setup(tmp_path):
    if not deck.channel_netlist().exists():
        pytest.fail("build/channel/channel.spice is missing: run `make channel` first")
    (tmp_path / "kit_cells.spice").write_text("* kit cells stand-in: the deck is only read here, never run\n")
    return setup_with(tmp_path, ".param cap_scale=1.0\n.param res_scale=1.0\n.param vdd=0.7\n")


def ic_values(deck):
    out = {}
    for line in deck.splitlines():
        if line.startswith(".ic "):
            for item in line[4:].split():
                name, value = item.split("=")
                out[name[2:-1]] = float(value)
    return out


CODES = {"dtc": 6, "ctc": 6, "drc": 6, "crc": 6}
TAPS = (0.40, 0.35, 0.30)


@pytest.mark.parametrize("data, clock", [(0.30, 0.36), (0.36, 0.30)])
def test_lane_deck_starts_each_line_at_its_level(tmp_path, data, clock):
    levels = {"data": data, "clock": clock, "data_swing": 0.10, "clock_swing": 0.08}
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, levels=levels)
    ic = ic_values(deck)
    half = lambda level, swing, bit: pytest.approx(level + (0.5 if bit else -0.5) * swing, abs=1e-4)
    b0 = info["bits"][0]
    for node in ("txpad", "rxpad", "xchd.d1", "xchd.d2_s1", "xchd.d4"):
        assert ic[node] == half(data, 0.10, b0), node
    for node in ("txcpad", "rxcpad", "xchc.d2", "xchc.d3_s0"):
        assert ic[node] == half(clock, 0.08, 1), node  # txclk starts high
    # Neighbours run at the data code, so at the data level, each by its own first bit (both bits occur).
    firsts = set()
    for name, port, inner in (("na", "na_t", "xchd.a2"), ("nb", "nb_r", "xchd.b1"), ("nc", "nc_t", "xchc.a3"),
                              ("nd", "nd_r", "xchc.b2")):
        bit = lane.measure.prbs7(1, state=dict(lane.NEIGHBOURS)[name])[0]
        firsts.add(int(bit))
        assert ic[port] == half(data, 0.10, bit) and ic[inner] == half(data, 0.10, bit), name
    assert firsts == {0, 1}
    # The dielectric branches' inner nodes sit at 0 V, as at DC.
    assert ic["xchd.d1_g0"] == 0 and ic["xchc.a2_g0"] == 0
    assert info["start"]["data"] == pytest.approx(data + (0.05 if b0 else -0.05))


def test_lane_deck_without_levels_starts_at_taps(tmp_path):
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)
    ic = ic_values(deck)
    assert ic["rxpad"] == pytest.approx(TAPS[0] if info["bits"][0] else TAPS[2])
    assert ic["rxcpad"] == pytest.approx(TAPS[0])
    assert info["levels"] is None


def test_lane_deck_neighbours_are_the_bits_driven(tmp_path):
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, pattern=lane.Pattern(preamble=8, tail=8, prbs=40, ones=4, zeros=4))
    lines = deck.replace("\n+ ", " ").splitlines()
    n = len(info["bits"])
    assert set(info["neighbours"]) == {"na", "nb", "nc", "nd"}
    for name, bits in info["neighbours"].items():
        assert len(bits) == n
        seen = [int(level_at(lines, f"{name}a", info["t_start"] + (k + 0.5) * measure.UI) > 0.35) for k in range(n)]
        assert seen == list(bits), name
    assert len({tuple(b) for b in info["neighbours"].values()}) == 4  # each its own phase
    assert info["n_prbs"] == 40 and info["n_checked"] == 48
    # The group's three other lines: driven too, each its own phase, none the same as a neighbour's.
    group = lane.neighbour_drive(n, int(round(info["t_start"] / measure.UI)), 0, lane.GROUP_LINES)
    lead = int(round(info["t_start"] / measure.UI))
    for name, bits in group.items():
        seen = [int(level_at(lines, f"{name}a", info["t_start"] + (k + 0.5) * measure.UI) > 0.35) for k in range(n)]
        assert seen == list(bits[lead:lead + n]), name
    assert len({tuple(b[lead:lead + n]) for b in group.values()} | {tuple(b) for b in info["neighbours"].values()}) == 7


def test_lane_deck_puts_nine_keepers_on_the_groups_one_string(tmp_path):
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)
    lines = deck.replace("\n+ ", " ").splitlines()
    # no string of the deck's own: the one string is halswing_slice's (its tx_taps)
    assert not [line for line in lines if line.split() and line.split()[-1] == "tx_rstring"]
    dut = next(line for line in lines if line.startswith("xdut "))
    assert dut.split()[-9:-8] == ["sl8"] and lane.TAP_PORTS in dut
    # each copy's keeper on its own column's taps, through the column's drop
    drivers = {line.split()[0]: line.split() for line in lines if line.split() and line.split()[-1] == "tx_driver"}
    assert sorted(drivers) == sorted(f"x{n}drv" for n in ("na", "nb", "nc", "nd", "ga", "gd", "gb"))
    cols = set()
    for name, words in drivers.items():
        col = lane.COLUMNS[name[1:3]]
        assert words[-6:-3] == [f"sh{col}", f"sm{col}", f"sl{col}"], name
        assert words[-3:-1] == ["vnb", "tss"], name  # on the transmit die's data supply, metered apart (vmnb)
        cols.add(col)
        for t in "hml":
            assert any(line.startswith(f"c{name[1:3]}w{t} s{t}{col} tss ") for line in lines), (name, t)
    assert cols == {1, 2, 3, 5, 6, 7, 8}  # with the data bit's 0 and the clock's 4: the group's nine columns
    # the slice's data bit on column 0's taps (its own, the spine's far end), in the transmit start's drivers too
    assert "xtx " not in deck or all(" sh0 sm0 sl0 " in line for line in lines if line.startswith("xtx "))
    # the third channel carries the group's lines a, d, b, started at their levels
    ch = next(line for line in lines if line.startswith("xchg "))
    assert ch.split()[1:8] == ["gd_t", "gd_r", "ga_t", "ga_r", "gb_t", "gb_r", "0"]


# ---------------------------------------------------------------------------------------------------- measure_lane

def square(t, first_rise, high, period=2 * measure.UI, edge=15e-12, vdd=0.7):
    """A clock of `period` swinging 0..vdd with linear edges of `edge`, crossing vdd/2 upward at first_rise + k period
    (k over the whole record, first_rise may lie before it) and downward `high` after each."""
    k = np.arange(np.floor((t[0] - first_rise) / period) - 1, np.ceil((t[-1] - first_rise) / period) + 1)
    rise = first_rise + k * period
    times = np.stack([rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2], axis=1).ravel()
    values = np.tile([0.0, vdd, vdd, 0.0], len(k))
    return np.interp(t, times, values)


CK_AFTER, CK_HIGH, CKB_LAG = 50e-12, 115e-12, 3e-12


def synthetic_lane(level=0.33, slope=0.0, swing=0.12, flop=(0.05, 0.65), flip=None, vdd=0.7, pattern=None,
                   flop_delay=300e-12, ck_after=CK_AFTER, ck_high=CK_HIGH, ckb_lag=CKB_LAG):
    """Waveforms of a lane with known figures: the bump an NRZ of `swing` about `level` (+ slope * t), 100 ps after
    the mux windows, 40 ps edges; the flop input 0.05..0.65 V at 300 ps, 20 ps edges (crossing vdd/2 at
    t_start + flop_delay + k UI where the bits change); rxd_k carries bits 4m + k, each held 4 UI from
    t_start + 500 ps + (4m + k) UI; supplies draw 1 mA (data) and 0.5 mA (clock). The flops' clocks (15 ps edges):
    ck rises `ck_after` after the flop input's even crossings (t_start + flop_delay + ck_after + 2m UI) and is high
    for `ck_high`; ckb rises `ckb_lag` after ck falls and falls `ckb_lag` after ck rises (so ckb is not ck's exact
    complement). Defaults: the ck flop samples 50 ps after a crossing and 75 ps before the next, the ckb flop
    43 ps after and 82 ps before (50 + 115 + 3 - 125)."""
    UI = measure.UI
    pattern = pattern or lane.Pattern()
    bits, n_pre, n_checked = pattern.bits()
    t_start = 8 * UI
    t = np.arange(0.0, t_start + (len(bits) + 12) * UI, 1e-12)
    nrz = lambda b, t_first, period, edge: np.interp(t, *deck.nrz_breakpoints(b, t_first, period, 1.0, edge))
    data = {"time": t}
    data["v(rxpad)"] = level + slope * t + swing * (nrz(bits, t_start + 100e-12, UI, 40e-12) - 0.5)
    data["v(xdut.xrx.d)"] = flop[0] + (flop[1] - flop[0]) * nrz(bits, t_start + flop_delay, UI, 20e-12)
    ck_rise = t_start + flop_delay + ck_after
    data["v(xdut.ck_0)"] = square(t, ck_rise, ck_high, vdd=vdd)
    data["v(xdut.ckb_0)"] = square(t, ck_rise + ck_high + ckb_lag, 2 * UI - ck_high, vdd=vdd)
    out_bits = bits.copy()
    if flip is not None:
        out_bits[flip] ^= 1
    for k in range(4):
        data[f"v(rxd{k})"] = vdd * nrz(out_bits[k::4], t_start + 500e-12 + k * UI, 4 * UI, 20e-12)
    data["v(rxcpad)"] = 0.35 + 0.05 * np.sin(2 * np.pi * 4e9 * t)
    data["i(vvddd)"] = np.full_like(t, -1e-3)
    data["i(vvddc)"] = np.full_like(t, -0.5e-3)
    info = dict(bits=bits, n_pre=n_pre, n_checked=n_checked, n_prbs=pattern.n_prbs(), t_start=t_start,
                first=pattern.first)
    return data, info


def test_measure_lane_known_answers():
    data, info = synthetic_lane()
    r = lane.measure_lane(data, info, 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"]) == (0, 383)
    assert r["latency_ps"] == pytest.approx(500 + 2 * 125, abs=2)
    assert r["rx_swing_mv"] == pytest.approx(120, abs=0.5)
    assert r["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert r["eye_height_mv"] == pytest.approx(600, abs=1)
    assert r["bump_threshold_given"] == 0 and r["bump_threshold_mv"] == pytest.approx(330, abs=0.5)
    assert r["bump_eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert r["bump_eye_height_mv"] == pytest.approx(120, abs=0.5)
    assert r["level_drift_mv"] == pytest.approx(0, abs=0.1) and r["level_first_mv"] == pytest.approx(330, abs=0.5)
    assert r["clock_level_drift_mv"] == pytest.approx(0, abs=0.5)
    assert r["delay_pad_ps"] == pytest.approx(100, abs=3) and r["delay_flop_ps"] == pytest.approx(300, abs=3)
    assert r["energy_data_pj_per_bit"] == pytest.approx(0.7 * 1e-3 * 125e-12 * 1e12, rel=1e-3)
    assert r["energy_clock_pj_per_bit"] == pytest.approx(0.7 * 0.5e-3 * 125e-12 * 1e12 / 8, rel=1e-3)


@pytest.mark.parametrize("offset", [+0.03, -0.03])
def test_measure_lane_bump_eye_at_given_threshold(offset):
    # A threshold 30 mV off the middle of a 120 mV, 40 ps edge: crossings 10 ps either side, 0.84 UI open,
    # and the opening at the centre phase is the distance to the nearer rail: 60 - 30 + 60 + 30 = 120 mV still.
    data, info = synthetic_lane()
    r = lane.measure_lane(data, info, 0.7, 0.82e-12, bump_threshold=0.33 + offset)
    assert r["bump_threshold_given"] == 1 and r["bump_threshold_mv"] == pytest.approx(330 + 1e3 * offset)
    assert r["bump_eye_width_ui"] == pytest.approx(0.84, abs=0.01)
    assert r["bump_eye_height_mv"] == pytest.approx(120, abs=1)
    assert r["eye_width_ui"] == pytest.approx(1.0, abs=0.01)  # the flop input's eye is not the bump's


@pytest.mark.parametrize("drift_mv", [+20.0, -20.0])
def test_measure_lane_level_drift_sign_and_size(drift_mv):
    # A level that moves drift_mv over the 191 UI between the two 64-bit windows' starts.
    slope = drift_mv * 1e-3 / (191 * measure.UI)
    data, info = synthetic_lane(slope=slope)
    r = lane.measure_lane(data, info, 0.7, 0.82e-12)
    assert r["level_drift_mv"] == pytest.approx(drift_mv, rel=0.05)


def test_measure_lane_counts_a_flipped_bit():
    data, info = synthetic_lane(flip=info_first_checked() + 100)
    r = lane.measure_lane(data, info, 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"]) == (1, 383)


def info_first_checked():
    return lane.Pattern().bits()[1]


def test_measure_lane_long_preamble_still_aligns():
    # The latency search counts from the first bit sent: a 96-bit preamble must still align.
    UI = measure.UI
    data, info = synthetic_lane()
    p = lane.Pattern(preamble=96)
    bits, n_pre, n_checked = p.bits()
    t = np.arange(0.0, 8 * UI + (len(bits) + 12) * UI, 1e-12)
    nrz = lambda b, t_first, period, edge: np.interp(t, *deck.nrz_breakpoints(b, t_first, period, 1.0, edge))
    data = {"time": t, "v(rxpad)": 0.33 + 0.12 * (nrz(bits, 8 * UI + 100e-12, UI, 40e-12) - 0.5),
            "v(xdut.xrx.d)": 0.05 + 0.6 * nrz(bits, 8 * UI + 300e-12, UI, 20e-12),
            "v(xdut.ck_0)": square(t, 8 * UI + 350e-12, CK_HIGH), "v(xdut.ckb_0)": square(t, 8 * UI + 475e-12, CK_HIGH),
            "i(vvddd)": np.full_like(t, -1e-3), "i(vvddc)": np.full_like(t, -0.5e-3)}
    for k in range(4):
        data[f"v(rxd{k})"] = 0.7 * nrz(bits[k::4], 8 * UI + 500e-12 + k * UI, 4 * UI, 20e-12)
    r = lane.measure_lane(data, dict(bits=bits, n_pre=n_pre, n_checked=n_checked, n_prbs=255, t_start=8 * UI), 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"]) == (0, 383)
    assert r["latency_ps"] == pytest.approx(750, abs=2)


@pytest.mark.parametrize("threshold", [0.0, 0.7, float("nan")])
def test_measure_lane_refuses_bad_threshold(threshold):
    data, info = synthetic_lane()
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12, bump_threshold=threshold)


def test_measure_lane_refuses_missing_or_flat():
    data, info = synthetic_lane()
    del data["v(rxpad)"]
    with pytest.raises(KeyError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)
    data, info = synthetic_lane()
    data["v(xdut.xrx.d)"] = np.full_like(data["time"], 0.2)  # a flop input that never crosses
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)


def test_eye_centre_known_and_refuses():
    t = np.arange(0, 20e-9, 1e-12)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 4, dtype=np.uint8)
    tb = np.arange(len(bits)) * measure.UI
    v = 0.30 + 0.1 * np.interp(t, *deck.nrz_breakpoints(bits, 0.0, measure.UI, 1.0, 20e-12))
    assert measure.eye_centre(t, v, bits, tb, 0.0, False) == pytest.approx(0.35, abs=1e-6)
    # Inverted: the 1 bits read the low level; the centre is the same, the split is not.
    assert measure.eye_centre(t, 0.7 - v, bits, tb, 0.0, True) == pytest.approx(0.35, abs=1e-6)
    with pytest.raises(ValueError):
        measure.eye_centre(t, v, np.ones(8, np.uint8), tb[:8], 0.0, False)


# ---------------------------------------------------------------------------------------------------- channel IC

CHANNEL = """* a channel
.subckt hs_channel d_near d_far a_near a_far b_near b_far vss
Cg_d0 d_near vss {1e-14*cap_scale}
T_d d4 vss d_far vss z0={48/sqrt(cap_scale)} td={1e-11*sqrt(cap_scale)} rel=10
T_a a4 vss a_far vss z0={45/sqrt(cap_scale)} td={1e-11*sqrt(cap_scale)} rel=10
T_b b4 vss b_far vss z0={45/sqrt(cap_scale)} td={1e-11*sqrt(cap_scale)} rel=10
.ends hs_channel
"""


def test_channel_with_ic_charges_each_t_line_by_its_own_level():
    out = deck.channel_with_ic(CHANNEL)
    assert ".subckt hs_channel_ic d_near d_far a_near a_far b_near b_far vss vd=0 va=0 vb=0" in out
    assert ".ends hs_channel_ic" in out and "\n.ends hs_channel\n" not in out
    for line in "dab":
        t_line = next(l for l in out.splitlines() if l.startswith(f"T_{line} "))
        assert t_line.endswith(f"rel=10 ic={{v{line}}}, 0, {{v{line}}}, 0"), t_line
    assert "Cg_d0 d_near vss {1e-14*cap_scale}" in out


@pytest.mark.parametrize("text", [CHANNEL.replace("T_a ", "* T_a "), CHANNEL + CHANNEL, CHANNEL.replace("hs_channel", "hs_line"),
                                  CHANNEL.replace("rel=10\nT_a", "rel=10 ic=0, 0, 0, 0\nT_a"), ""])
def test_channel_with_ic_refuses(text):
    with pytest.raises(ValueError):
        deck.channel_with_ic(text)


def test_lane_deck_charges_the_channels_t_lines(tmp_path):
    levels = {"data": 0.31, "clock": 0.37, "data_swing": 0.04, "clock_swing": 0.02}
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, levels=levels)
    st = info["start"]
    chd = next(l for l in deck.splitlines() if l.startswith("xchd "))
    chc = next(l for l in deck.splitlines() if l.startswith("xchc "))
    assert chd.endswith(f"hs_channel_ic vd={st['data']:.4f} va={st['na']:.4f} vb={st['nb']:.4f}")
    assert chc.endswith(f"hs_channel_ic vd={st['clock']:.4f} va={st['nc']:.4f} vb={st['nd']:.4f}")
    assert st["clock"] == pytest.approx(0.38) and st["data"] in (pytest.approx(0.29), pytest.approx(0.33))
    assert (tmp_path / "channel_ic.spice").read_text().count(" ic={v") == 3
    assert f'.include "{tmp_path / "channel_ic.spice"}"' in deck


def test_lane_deck_starts_transmitters_with_pads_at_start_levels(tmp_path, no_transmit_start):
    levels = {"data": 0.31, "clock": 0.37, "data_swing": 0.04, "clock_swing": 0.02}
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, levels=levels)
    assert ".ic v(xdut.xtx.xdrv.pg)=0.7" in deck.splitlines()
    st = info["start"]
    assert no_transmit_start == [{"rx_codes": sorted({CODES["drc"], CODES["crc"]})},
                                 {"txpad": st["data"], "txcpad": st["clock"], "na_t": st["na"], "nb_t": st["nb"],
                                  "nc_t": st["nc"], "nd_t": st["nd"], "ga_t": st["ga"], "gd_t": st["gd"],
                                  "gb_t": st["gb"]}]
    # the receivers start at their codes' states: each amplifier's bias nodes under its own path, iref once
    ic = ic_values(deck)
    assert ic["xdut.xrx.xamp.net15"] == pytest.approx(0.3 + 0.01 * CODES["drc"])
    assert ic["xdut.xrxc.xamp.net15"] == pytest.approx(0.3 + 0.01 * CODES["crc"])
    assert ic["iref"] == pytest.approx(0.25) and ic["xdut.xrx.xamp.net13"] == pytest.approx(0.68)
    no_transmit_start.clear()
    lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)  # the keepers' start computes no transmitter state
    assert no_transmit_start == []


OP_PRINT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
v(1) = 3.5e-01
hold0 = 3.1e-01
n.xtx.xdrv.xdrive.nmnb#di = 2.6e-12
naa = 7.0e-01
naa_in = 0.0e+00
ph0 = 6.9e-01
txpad = 3.6e-01
vddd = 7.0e-01
xnadrv.pg = 6.9e-01
xtx.xdrv.pg = 6.8e-01
xtx.xdrv.xdrive.xp0 = 4.2e-01
xtxc.xdrv.ng = 1.0e-06
xtaps.rsh0 = 1.0e-03
sh0 = 4.1e-01
sh1 = 4.2e-01
Total analysis time (seconds) = 0.05
"""


def test_start_ic_lines_maps_and_skips():
    lines = lane.start_ic_lines(OP_PRINT, {"txpad": 0.31})
    values = dict(item[2:].split(")=") for line in lines for item in line[4:].split())
    assert values == {"naa": "0.7", "ph0": "0.69", "xnadrv.pg": "0.69", "xdut.xtx.xdrv.pg": "0.68",
                      "xdut.xtx.xdrv.xdrive.xp0": "0.42", "xdut.xtxc.xdrv.ng": "1e-06",
                      "xdut.xtaps.rsh0": "0.001", "xdut.sh0": "0.41", "sh1": "0.42"}  # sh0: the slice's own column
    assert all(line.startswith(".ic ") for line in lines)


@pytest.mark.parametrize("drop", ["xtx.", "xtxc."])
def test_start_ic_lines_refuses_without_a_transmitter(drop):
    text = "\n".join(line for line in OP_PRINT.splitlines() if not line.startswith(drop))
    with pytest.raises(RuntimeError):
        lane.start_ic_lines(text, {"txpad": 0.31})
    with pytest.raises(RuntimeError):
        lane.start_ic_lines("", {"txpad": 0.31})


def test_lane_deck_at_ff_starts_at_its_own_step_with_a_retry_at_the_small_one(tmp_path):
    import dataclasses
    setup = dataclasses.replace(deck_setup(tmp_path), corner="ff")
    text, info = lane.lane_deck(setup, CODES, TAPS)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran[0].split()[4] == f"{lane.LANE_TMAX_CORNER['ff']:.3g}" == "2.5e-12" and ".option klu" in text
    retry = [line for line in info["retry_deck"].splitlines() if line.startswith(".tran")]
    assert retry[0].split()[4] == f"{deck.TMAX:.3g}"


def test_the_lane_neighbours_carry_a_receiver_load_and_the_victims_their_receivers(tmp_path):
    text, _ = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)
    lines = text.splitlines()
    amps = sorted(l.split()[1] for l in lines if l.split() and l.split()[-1] == "rx_amp")
    assert amps == []  # the slice's own receivers sit inside halswing_slice, the neighbours carry none
    loads = {l.split()[1]: l.split()[3] for l in lines if l.startswith("cn") and l.split()[0].endswith("rx")}
    assert sorted(loads) == ["na_r", "nb_r", "nc_r", "nd_r"]
    assert all(v == "{8f*cap_scale}" for v in loads.values())
    assert deck.neighbour_rx_load("cx", "n1") == "cx n1 0 {8f*cap_scale}"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_lane_deck_steps_and_its_retry(tmp_path, corner):
    setup = dataclasses.replace(deck_setup(tmp_path), corner=corner)
    text, info = lane.lane_deck(setup, CODES, TAPS)
    metered = corner in lane.METER_CORNERS
    assert ("levels_metered.sp" in text) and ("i(v.xdut.xrx.vpxbuf)" in text) == metered
    assert "i(v.xdut.xrx.vpxamp)" in text and "i(v.xdut.xrxc.vpxamp)" in text  # the two rx_amp at every corner
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[4] == f"{lane.LANE_TMAX:.3g}" and (".option klu" in text) != metered
    retry = [line for line in info["retry_deck"].splitlines() if line.startswith(".tran")]
    assert len(retry) == 1 and retry[0].split()[4] == f"{deck.TMAX:.3g}"
    assert (".option klu" in info["retry_deck"]) != metered
    # the two decks differ only there
    strip = lambda text: [l for l in text.splitlines() if not l.startswith(".tran")]
    assert strip(text) == strip(info["retry_deck"])


@pytest.mark.parametrize("first, second, want", [
    ("Timestep too small", None, ("retry", 1)),                 # stops at the larger step: the retry's log, 1 retry
    (None, None, ("deck", 0)),                                  # runs: no retry
    ("exit 1: Error on line 8", None, RuntimeError),            # any other failure is not retried
    ("Timestep too small", "Timestep too small", RuntimeError),  # the retry fails too
])
def test_run_lane_retries_only_a_stopped_step(tmp_path, monkeypatch, first, second, want):
    calls = []

    def fake(text, path, minutes=60):
        calls.append(text)
        path.with_suffix(".log").write_text("log")
        failure = first if len(calls) == 1 else second
        if failure:
            raise RuntimeError(f"ngspice failed on {path.name}: ['{failure}']")
        return text

    monkeypatch.setattr(lane, "run_ngspice", fake)
    info = {"retry_deck": "retry", "retry_sparse_deck": None}
    if want is RuntimeError:
        with pytest.raises(RuntimeError):
            lane.run_lane("deck", info, tmp_path / "lane.sp")
        return
    assert lane.run_lane("deck", info, tmp_path / "lane.sp") == want
    assert (tmp_path / "lane.first.log").exists() == (want[1] == 1)


@pytest.mark.parametrize("failures, want", [
    (["Timestep too small", "Timestep too small"], ("sparse", 2)),   # the sparse deck after both KLU tries
    (["Timestep too small"], ("retry", 1)),
    (["Timestep too small", "exit 1: Error on line 8"], RuntimeError),  # another failure of the retry: no more tries
    (["Timestep too small"] * 3, RuntimeError),                          # the last try stops too
])
def test_run_lane_goes_on_to_the_deck_without_klu(tmp_path, monkeypatch, failures, want):
    calls = []

    def fake(text, path, minutes=60):
        calls.append(text)
        path.with_suffix(".log").write_text(f"log {len(calls)}")
        if len(calls) <= len(failures):
            raise RuntimeError(f"ngspice failed on {path.name}: ['{failures[len(calls) - 1]}']")
        return text

    monkeypatch.setattr(lane, "run_ngspice", fake)
    info = {"retry_deck": "retry", "retry_sparse_deck": "sparse"}
    if want is RuntimeError:
        with pytest.raises(RuntimeError):
            lane.run_lane("deck", info, tmp_path / "lane.sp")
        return
    assert lane.run_lane("deck", info, tmp_path / "lane.sp") == want
    assert calls == ["deck", "retry", "sparse"][:want[1] + 1]
    assert (tmp_path / "lane.first.log").read_text() == "log 1"
    assert (tmp_path / "lane.second.log").exists() == (want[1] == 2)


def test_lane_deck_sparse_retry_is_the_retry_without_klu(tmp_path):
    import dataclasses
    text, info = lane.lane_deck(dataclasses.replace(deck_setup(tmp_path), corner="ff"), CODES, TAPS)
    assert ".option klu" in info["retry_deck"] and ".option klu" not in info["retry_sparse_deck"]
    assert info["retry_deck"].replace(".option klu\n", "") == info["retry_sparse_deck"]
    _, info = lane.lane_deck(dataclasses.replace(deck_setup(tmp_path), corner="tt"), CODES, TAPS)
    assert info["retry_sparse_deck"] is None  # the metered deck runs without KLU already


# ---------------------------------------------------------------------------------------------------- segments

def test_pattern_segments_cover_the_run_with_its_history():
    whole = lane.Pattern()
    start, checked, tail = whole.whole()
    seq = np.concatenate([start, checked, tail])
    segs = whole.segments(2)
    assert [s.first for s in segs] == [0, 192] and sum(s.bits()[2] for s in segs) == 383
    assert all(s.first % 4 == 0 for s in segs)
    got = np.concatenate([s.bits()[0][s.preamble:s.preamble + s.bits()[2]] for s in segs])
    assert np.array_equal(got, checked)
    for s in segs:
        bits, n_pre, count = s.bits()
        assert np.array_equal(bits, seq[s.first:s.first + n_pre + count + s.tail])  # the same bits around it
    assert [s.n_prbs() for s in segs] == [192, 63]
    assert np.array_equal(whole.bits()[0], seq) and whole.n_prbs() == 255
    with pytest.raises(ValueError):
        lane.Pattern(first=380, count=8).bits()


def test_segment_neighbours_continue_the_whole_runs(tmp_path):
    b = lane.Pattern().segments(2)[1]
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, pattern=b)
    whole = lane.whole_run()
    for name, bits in info["neighbours"].items():
        n = len(bits)
        assert np.array_equal(bits, whole["neighbours"][name][b.first:b.first + n]), name
    assert info["first"] == 192 and info["n_prbs"] == 63


def segment_runs(**kw):
    return [synthetic_lane(pattern=s, **kw) for s in lane.Pattern().segments(2)]


def test_measure_segments_equal_the_whole_run():
    whole = lane.measure_lane(*synthetic_lane(), 0.7, 0.82e-12)
    r = lane.measure_segments(segment_runs(), 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"], r["segments"]) == (0, 383, 2)
    for key in ("rx_swing_mv", "eye_width_ui", "eye_height_mv", "bump_eye_width_ui", "bump_eye_height_mv",
                "energy_data_pj_per_bit", "energy_clock_pj_per_bit", "full_swing_pj_per_bit", "latency_ps"):
        assert r[key] == pytest.approx(whole[key], rel=1e-3, abs=1e-3), key


@pytest.mark.parametrize("late", [0, 1])
def test_measure_segments_pool_the_crossings(late):
    # One segment's flop input 20 ps later than the other's (edges 20 ps): each alone is open 1 UI, the pooled
    # eye loses the 20 ps whichever segment is the late one.
    segs = lane.Pattern().segments(2)
    runs = [synthetic_lane(pattern=s, flop_delay=300e-12 + (20e-12 if k == late else 0.0)) for k, s in enumerate(segs)]
    r = lane.measure_segments(runs, 0.7, 0.82e-12)
    assert r["eye_width_ui"] == pytest.approx(1 - 20 / 125, abs=0.01)
    assert lane.measure_lane(*runs[late], 0.7, 0.82e-12)["eye_width_ui"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("which", [0, 1])
def test_measure_segments_count_a_flipped_bit_in_either(which):
    segs = lane.Pattern().segments(2)
    runs = [synthetic_lane(pattern=s, flip=(s.preamble + 50 if k == which else None)) for k, s in enumerate(segs)]
    r = lane.measure_segments(runs, 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"]) == (1, 383)
    assert r[f"bit_errors_{which}"] == 1 and r[f"bit_errors_{1 - which}"] == 0


def test_measure_segments_need_a_run():
    with pytest.raises(ValueError):
        lane.measure_segments([], 0.7, 0.82e-12)


def test_measure_segments_dead_outputs_count_as_errors_not_checked():
    # rxd of the second segment held still (no clock at the flops): its bits are all errors and none is checked.
    runs = segment_runs()
    data, info = runs[1]
    for k in range(4):
        data[f"v(rxd{k})"] = np.zeros_like(data["time"])
    r = lane.measure_segments(runs, 0.7, 0.82e-12)
    assert r["bit_errors"] == 191 and r["bits_checked"] == 192 and r["align_failed"] == 1 and r["rxd_static"] == 4
    assert r["bit_errors_1"] == 191 and r["bit_errors_0"] == 0


def test_pattern_three_segments_cover_the_run():
    segs = lane.Pattern().segments(3)
    assert [s.first for s in segs] == [0, 128, 256] and [s.bits()[2] for s in segs] == [128, 128, 127]
    assert [s.n_prbs() for s in segs] == [128, 127, 0]
    _, checked, _ = lane.Pattern().whole()
    got = np.concatenate([s.bits()[0][s.preamble:s.preamble + s.bits()[2]] for s in segs])
    assert np.array_equal(got, checked)


def test_measure_three_segments_equal_the_whole_run():
    whole = lane.measure_lane(*synthetic_lane(), 0.7, 0.82e-12)
    r = lane.measure_segments([synthetic_lane(pattern=s) for s in lane.Pattern().segments(3)], 0.7, 0.82e-12)
    assert (r["bit_errors"], r["bits_checked"], r["segments"]) == (0, 383, 3)
    for key in ("rx_swing_mv", "eye_width_ui", "eye_height_mv", "bump_eye_width_ui", "energy_data_pj_per_bit",
                "full_swing_pj_per_bit"):
        assert r[key] == pytest.approx(whole[key], rel=1e-3, abs=1e-3), key
    assert r["level_drift_mv"] == pytest.approx(0, abs=0.1)


# ------------------------------------------------------------------------------------------------------------------
# The energy split's meters

LEVELS_TEXT = """.subckt top a b vd vc vss
xone a m vd vss blk
xtwo m b
+ vc vss blk
xmid a vd vss mid
c1 m vss 1f
.ends top
.subckt mid a vdd vss
xin a q vdd vss blk
.ends mid
"""


def test_meter_level_text_feeds_each_block_through_its_own_source():
    text = deck.meter_level_text(LEVELS_TEXT, {"blk"})
    lines = text.splitlines()
    assert "vpxone vd vdd_xone 0" in lines and "xone a m vdd_xone vss blk" in lines
    assert "vpxtwo vc vdd_xtwo 0" in lines and "xtwo m b vdd_xtwo vss blk" in lines  # continuation joined
    assert "vpxin vdd vdd_xin 0" in lines and "xin a q vdd_xin vss blk" in lines
    assert "xmid a vd vss mid" in lines and "c1 m vss 1f" in lines  # not a metered cell: as it was
    with pytest.raises(ValueError):
        deck.meter_level_text("xbad vss blk\n", {"blk"})


def test_meter_paths_of_the_slice_follow_its_supplies():
    found = deck.meter_paths()
    assert found["xdut.xtx.xdrv.vpxdrive"] == ("tx_drive", "data")
    assert found["xdut.xtxc.xdrv.vpxdrive"] == ("tx_drive", "clock")
    assert found["xdut.xrx.vpxbuf"] == ("rx_databuf", "data")
    assert found["xdut.xrxc.vpxbuf"] == ("rx_clkbuf", "clock")
    # the seven other bits' clock pins (rx_clkload1 on the spine's taps) carry no meter: gate loads on the clock
    # supply, which its total counts
    assert not [p for p in found if ".xspine." in p]
    # the group's one string, in tx_taps on the clock supply (the energy counts it an eighth)
    assert found["xdut.xtaps.vpxstr"] == ("tx_rstring", "clock")
    assert [p for p, (cell, _) in found.items() if cell == "tx_rstring"] == ["xdut.xtaps.vpxstr"]
    # every leaf instance of the slice: 4 + 4 on the transmit side (mux, pulse, drive, keeper, for data and clock),
    # the group's string, 7 in rx_slice, 4 in rx_clock
    assert len(found) == 20
    assert deck.meter_name("xdut.xtx.xdrv.vpxpulse") == "tx_drv_pulse"
    assert deck.meter_name("xdut.xtaps.vpxstr") == "taps_str"
    with pytest.raises(ValueError):
        deck.meter_name("xdut.xtx.xdrv")
    with pytest.raises(ValueError):
        deck.meter_paths(".subckt other a vdd vss\n.ends\n")


def test_meter_paths_refuse_a_block_off_the_slice_supplies():
    text = """.subckt halswing_slice a vddd vddc vss
xone a m vlocal vss tx_mux4
.ends
"""
    with pytest.raises(ValueError):
        deck.meter_paths(text)


def with_front_end(run, ao_edge=30e-12, dr_delay=200e-12, ao_inverted=True):
    """Adds ao (an inverted 200 mV NRZ about 0.35 V at 150 ps, edges ao_edge) and dr (rail to rail at dr_delay,
    20 ps edges) to a synthetic lane's waveforms (synthetic_lane's (data, info)), on the run's own bits."""
    data, info = run
    t = data["time"]
    UI = measure.UI
    bits = info["bits"]
    nrz = lambda delay, edge: np.interp(t, *deck.nrz_breakpoints(bits, 8 * UI + delay, UI, 1.0, edge))
    ao = nrz(150e-12, ao_edge)
    data["v(xdut.xrx.ao)"] = 0.35 + 0.2 * ((1 - ao) if ao_inverted else ao) - 0.1
    data["v(xdut.xrx.dr)"] = 0.7 * nrz(dr_delay, 20e-12)
    return data, info


def test_measure_lane_front_end_eyes_known_answers():
    r = lane.measure_lane(*with_front_end(synthetic_lane()), 0.7, 0.82e-12)
    assert r["ao_eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert r["ao_eye_height_mv"] == pytest.approx(200, abs=1)
    assert r["ao_level_mv"] == pytest.approx(350, abs=1)
    assert r["dr_eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert r["dr_eye_height_mv"] == pytest.approx(700, abs=1)
    # without the probes, no front-end figure (and no failure)
    r = lane.measure_lane(*synthetic_lane(), 0.7, 0.82e-12)
    assert "ao_eye_width_ui" not in r


@pytest.mark.parametrize("late", [0, 1])
def test_measure_segments_front_end_eye_pools_a_late_segment(late):
    segs = lane.Pattern().segments(2)
    runs = []
    for k, s in enumerate(segs):
        runs.append(with_front_end(synthetic_lane(pattern=s), dr_delay=200e-12 + (25e-12 if k == late else 0.0)))
    r = lane.measure_segments(runs, 0.7, 0.82e-12)
    assert r["dr_eye_width_ui"] == pytest.approx(1 - 25 / 125, abs=0.01)
    assert r["ao_eye_width_ui"] == pytest.approx(1.0, abs=0.01)


def test_measure_lane_block_energies_add_up_or_fail():
    data, info = synthetic_lane()
    paths = deck.meter_paths()
    data_side = [p for p, (_, side) in paths.items() if side == "data"]
    clock_side = [p for p, (_, side) in paths.items() if side == "clock"]
    for p in data_side:
        data[f"i(v.{p})"] = np.full_like(data["time"], 1e-3 / len(data_side))
    for p in clock_side:
        data[f"i(v.{p})"] = np.full_like(data["time"], 0.5e-3 / len(clock_side))
    r = lane.measure_lane(data, info, 0.7, 0.82e-12)
    one = deck.meter_name(data_side[0])
    assert r[f"energy_{one}_fj"] == pytest.approx(0.7 * 1e-3 * 125e-12 * 1e15 / len(data_side), rel=1e-3)
    one = deck.meter_name(clock_side[0])
    assert r[f"energy_{one}_fj"] == pytest.approx(0.7 * 0.5e-3 * 125e-12 * 1e15 / 8 / len(clock_side), rel=1e-3)
    # with every meter, the two rx_amp's currents are printed too: each the mean of its own meter
    assert r["rx_amp_current_ua"] == pytest.approx(1e3 / len(data_side), rel=1e-6)
    assert r["rxc_amp_current_ua"] == pytest.approx(0.5e3 / len(clock_side), rel=1e-6)
    # a block that draws more than its supply delivered: the split does not add up
    data[f"i(v.{data_side[0]})"] = data[f"i(v.{data_side[0]})"] * 3
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)


def test_measure_lane_rx_amp_currents_from_their_meters_alone():
    # The corners whose decks meter only the two rx_amp (lane.metered_cells): their mean currents over the checked
    # bits, no energy split. Data amplifier 40 uA with a 20 uA step over the second half of the record, clock 55 uA.
    data, info = synthetic_lane()
    t = data["time"]
    mid = 0.5 * (t[0] + t[-1])
    data["i(v.xdut.xrx.vpxamp)"] = 40e-6 + 20e-6 * (t > mid)
    data["i(v.xdut.xrxc.vpxamp)"] = np.full_like(t, 55e-6)
    r = lane.measure_lane(data, info, 0.7, 0.82e-12)
    assert r["rxc_amp_current_ua"] == pytest.approx(55.0, rel=1e-9)
    # the checked bits' window (from the flop input's delay) sits partly after mid: between 40 and 60, not either
    assert 40.5 < r["rx_amp_current_ua"] < 59.5
    assert not any(k.startswith("energy_") and k.endswith("_fj") for k in r)
    # the two meters swapped read swapped
    data["i(v.xdut.xrx.vpxamp)"], data["i(v.xdut.xrxc.vpxamp)"] = data["i(v.xdut.xrxc.vpxamp)"], data["i(v.xdut.xrx.vpxamp)"]
    assert lane.measure_lane(data, info, 0.7, 0.82e-12)["rx_amp_current_ua"] == pytest.approx(55.0, rel=1e-9)
    del data["i(v.xdut.xrx.vpxamp)"]
    assert "rx_amp_current_ua" not in lane.measure_lane(data, info, 0.7, 0.82e-12)


def test_mean_current_known_answers():
    t = np.linspace(0, 1e-9, 1001)
    assert measure.mean_current(t, np.full_like(t, 3e-6), 0, 1e-9) == pytest.approx(3e-6)
    ramp = 1e-6 * t / 1e-9  # 0 to 1 uA
    assert measure.mean_current(t, ramp, 0, 1e-9) == pytest.approx(0.5e-6, rel=1e-9)
    assert measure.mean_current(t, ramp, 0.5e-9, 1e-9) == pytest.approx(0.75e-6, rel=1e-9)
    with pytest.raises(ValueError):
        measure.mean_current(t, ramp, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.mean_current(t, ramp[:-1], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_current(t, ramp, 0.6e-9, 0.5e-9)


# ------------------------------------------------------------------------------------------------------------------
# Where the flops sample (sampling_margins, at the flops' pins)

def test_sampling_margins_known_answers():
    # ck high 115 ps of 250; the ck flop samples 50 ps after a crossing and 75 ps before the next; the ckb flop at
    # ckb's rising edge, 3 ps after ck falls: 43 ps after and 82 ps before. Each pair tells ck from ckb, a rising
    # edge from a falling one (ck's falling edges would give 40 / 85, ckb's 53 / 72) and after from before.
    r = lane.measure_lane(*synthetic_lane(), 0.7, 0.82e-12)
    assert r["ck_high_mean_ps"] == pytest.approx(115, abs=0.3)
    assert r["ck_high_min_ps"] == pytest.approx(115, abs=0.3) and r["ck_high_max_ps"] == pytest.approx(115, abs=0.3)
    assert r["ckb_high_mean_ps"] == pytest.approx(135, abs=0.3)
    assert r["ck_flop_after_ps"] == pytest.approx(50, abs=0.3) and r["ck_flop_before_ps"] == pytest.approx(75, abs=0.3)
    assert r["ckb_flop_after_ps"] == pytest.approx(43, abs=0.3) and r["ckb_flop_before_ps"] == pytest.approx(82, abs=0.3)
    # 383 checked UI: 191 or 192 sampling edges between the two flops, none missing, each bounded on both sides
    assert r["ck_flop_edges"] + r["ckb_flop_edges"] in (382, 383) and min(r["ck_flop_edges"], r["ckb_flop_edges"]) >= 191
    assert r["ck_missing_pulses"] == 0 and r["ckb_missing_pulses"] == 0
    assert (r["ck_flop_open_after"], r["ck_flop_open_before"], r["ckb_flop_open_after"]) == (0, 0, 0)


def test_sampling_margins_late_clock_moves_each_side_its_way():
    # ck 20 ps later: the ck flop 70 ps after and 55 ps before; the duty and ckb's lag as they were.
    r = lane.measure_lane(*synthetic_lane(ck_after=70e-12), 0.7, 0.82e-12)
    assert r["ck_flop_after_ps"] == pytest.approx(70, abs=0.3) and r["ck_flop_before_ps"] == pytest.approx(55, abs=0.3)
    assert r["ckb_flop_after_ps"] == pytest.approx(63, abs=0.3) and r["ckb_flop_before_ps"] == pytest.approx(62, abs=0.3)


@pytest.mark.parametrize("late", [0, 1])
def test_sampling_margins_pool_the_least_of_each_side(late):
    # One segment's clock 10 ps later (60 ps after, 65 before) than the other's (50 after, 75 before): the pooled
    # least times take 50 from the early segment and 65 from the late one, whichever is which.
    segs = lane.Pattern().segments(2)
    runs = [synthetic_lane(pattern=s, ck_after=CK_AFTER + (10e-12 if k == late else 0.0)) for k, s in enumerate(segs)]
    r = lane.measure_segments(runs, 0.7, 0.82e-12)
    assert r["ck_flop_after_ps"] == pytest.approx(50, abs=0.3)
    assert r["ck_flop_before_ps"] == pytest.approx(65, abs=0.3)


def clock_with(t, rises, highs, vdd=0.7, edge=2e-12):
    """A clock from listed rising crossings (vdd/2) and the high time after each."""
    times, values = [t[0]], [0.0]
    for r, h in zip(rises, highs):
        times += [r - edge / 2, r + edge / 2, r + h - edge / 2, r + h + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    times.append(t[-1])
    values.append(0.0)
    return np.interp(t, times, values)


def one_segment(rises, highs, d_cross, t_end=3e-9, w=(0.5e-9, 2.5e-9)):
    t = np.arange(0.0, t_end, 0.25e-12)
    d = np.zeros_like(t)
    level = 0.0
    for k, c in enumerate(sorted(d_cross)):  # a data line that toggles at each listed crossing (2 ps edges)
        level = 0.7 - level
        d = np.where(t >= c - 1e-12, np.interp(t, [c - 1e-12, c + 1e-12], [0.7 - level, level]), d)
    ck = clock_with(t, rises, highs)
    ckb = clock_with(t, [r + h for r, h in zip(rises, highs)], [250e-12 - h for h in highs])
    return dict(t=t, d=d, ck=ck, ckb=ckb, w0=w[0], w1=w[1], r0=0.0)


@pytest.mark.parametrize("order", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_sampling_margins_least_of_unequal_edges_in_both_orders(order):
    # Two crossings, each followed by a ck edge: the least time after a crossing is the smaller of the two, whether
    # it comes first or second; and the least time before the next crossing likewise.
    c1, c2 = 1.0e-9, 1.5e-9
    rises = [c1 + order[0], c2 + order[1]]
    seg = one_segment(rises, [100e-12, 100e-12], [c1, c2, 2.0e-9], w=(0.9e-9, 1.7e-9))
    r = lane.sampling_margins([seg], 0.7)
    assert r["ck_flop_after_ps"] == pytest.approx(30, abs=0.3)
    # before: edge 1 to c2 = 500 - order[0], edge 2 to 2.0 ns = 500 - order[1]: the least is 455 either way
    assert r["ck_flop_before_ps"] == pytest.approx(455, abs=0.3)
    assert r["ck_flop_edges"] == 2


def test_sampling_margins_edge_without_a_crossing_on_one_side():
    # The first sampling edge comes before the data's first crossing in the record: it bounds nothing after a
    # crossing (counted in open_after and left out); the last has no crossing after it (open_before).
    rises = [0.6e-9 + 250e-12 * k for k in range(8)]  # 0.6 .. 2.35 ns
    seg = one_segment(rises, [120e-12] * 8, [0.8e-9, 1.3e-9], w=(0.5e-9, 2.5e-9))
    r = lane.sampling_margins([seg], 0.7)
    assert r["ck_flop_open_after"] == 1 and r["ck_flop_open_before"] == 5
    # edges at 0.85, 1.1 after the crossing at 0.8 (50 ps least); 1.35 after 1.3 (50); before: 0.6 -> 0.8 (200),
    # 0.85, 1.1 -> 1.3 (450, 200); the least 200
    assert r["ck_flop_after_ps"] == pytest.approx(50, abs=0.3)
    assert r["ck_flop_before_ps"] == pytest.approx(200, abs=0.3)


def test_sampling_margins_count_missing_and_short_pulses():
    # Eight periods in the window; pulses 3 and 4 missing, pulse 6 a runt of 30 ps that still crosses vdd/2.
    period = 250e-12
    rises = [0.6e-9 + period * k for k in range(8) if k not in (3, 4)]
    highs = [30e-12 if abs(r - (0.6e-9 + 6 * period)) < 1e-13 else 120e-12 for r in rises]
    seg = one_segment(rises, highs, [0.55e-9, 2.45e-9], w=(0.5e-9, 2.5e-9))
    r = lane.sampling_margins([seg], 0.7)
    assert r["ck_missing_pulses"] == 2 and r["ck_flop_edges"] == 6
    assert r["ck_high_min_ps"] == pytest.approx(30, abs=0.3) and r["ck_high_max_ps"] == pytest.approx(120, abs=0.3)
    assert r["ck_high_mean_ps"] == pytest.approx((5 * 120 + 30) / 6, abs=0.3)
    # the window's ends: no edge in its first 1.2 periods counts one missing pulse there
    seg = one_segment([0.8e-9 + period * k for k in range(7)], [120e-12] * 7, [0.55e-9, 2.45e-9], w=(0.5e-9, 2.5e-9))
    assert lane.sampling_margins([seg], 0.7)["ck_missing_pulses"] == 1


def test_missing_pulses_known():
    T = lane.CLOCK_PERIOD
    assert lane.missing_pulses([0.1 * T + k * T for k in range(10)], 0.0, 10 * T) == 0
    assert lane.missing_pulses([0.1 * T, 3.1 * T], 0.0, 4 * T) == 2
    assert lane.missing_pulses([], 0.0, 10 * T) == 10


def test_sampling_margins_clock_that_never_rises():
    # ck held low: no sampling edge and every pulse missing; no margin figure for it (no row reads them), ckb's stand.
    t = np.arange(0.0, 3e-9, 0.25e-12)
    seg = one_segment([0.6e-9 + 250e-12 * k for k in range(8)], [120e-12] * 8, [0.55e-9, 0.9e-9, 2.45e-9])
    seg["ck"] = np.zeros_like(t)
    r = lane.sampling_margins([seg], 0.7)
    assert r["ck_flop_edges"] == 0 and r["ck_missing_pulses"] == 8
    assert "ck_flop_after_ps" not in r and "ck_high_min_ps" not in r
    assert r["ckb_flop_edges"] == 8


def test_sampling_margins_missing_or_garbled_waveforms_fail():
    data, info = synthetic_lane()
    del data["v(xdut.ckb_0)"]
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)
    data, info = synthetic_lane()
    data["v(xdut.ck_0)"] = data["v(xdut.ck_0)"].copy()
    data["v(xdut.ck_0)"][5000] = np.nan
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)
    data, info = synthetic_lane()
    data["v(xdut.ck_0)"] = data["v(xdut.ck_0)"][:-10]  # a column shorter than the time
    with pytest.raises(ValueError):
        lane.measure_lane(data, info, 0.7, 0.82e-12)
    with pytest.raises(ValueError):
        lane.sampling_margins([], 0.7)
    # a data line that never crosses: no margin can be bounded
    seg = one_segment([0.6e-9 + 250e-12 * k for k in range(8)], [120e-12] * 8, [])
    with pytest.raises(ValueError):
        lane.sampling_margins([seg], 0.7)


def test_lane_deck_records_the_flops_pins(tmp_path):
    deck, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)
    wr = next(line for line in deck.splitlines() if line.startswith("wrdata lane.dat"))
    for probe in lane.FLOP_PROBES.values():
        assert probe in info["probes"] and probe in wr.split(), probe


# ------------------------------------------------------------------------------------------------------------------
# The transmit half's start: its independent parts

def test_element_nodes_of_each_kind():
    assert lane.element_nodes("xtx a b c vddd 0 tx_slice") == ["a", "b", "c", "vddd", "0"]
    assert lane.element_nodes("xch p q 0 hs_channel_ic vd=0.3 va=0.2") == ["p", "q", "0"]
    assert lane.element_nodes("Nm1 d g s b nmos_lvt l=20n nfin=2") == ["d", "g", "s", "b"]
    assert lane.element_nodes("rhold0 txpad hold0 1000") == ["txpad", "hold0"]
    assert lane.element_nodes("vtxd0 txd0_in 0 pwl( 0 0.7 1e-9 0 )") == ["txd0_in", "0"]
    for bad in ("", ".option rshunt=1e12", "q1 a b"):
        with pytest.raises(ValueError):
            lane.element_nodes(bad)


def test_independent_parts_join_through_shared_nodes_only():
    blocks = ["va a_in 0 pwl(\n+ 0 0.7 1e-9 0\n+ )\nxa a_in vbench 0 a INVx2_ASAP7_75t_R",   # 0: a's stimulus
              "vb b_in 0 pwl( 0 0 )\nxb b_in vbench 0 b INVx2_ASAP7_75t_R",                 # 1: b's stimulus
              "xstr vhi vmid vlo vnb 0 tx_rstring",                                        # 2: a shared string
              "xd1 a p1 vhi vmid vlo vnb 0 tx_driver",                                     # 3: on a and the string
              "xd2 b p2 vhi vmid vlo vnb 0 tx_driver",                                     # 4: on b and the string
              "xd3 c p3 vddd 0 tx_other",                                                  # 5: alone
              "rhold0 p3 hold0 1000\nvhold0 hold0 0 0.3"]                                  # 6: holds p3
    assert lane.independent_parts(blocks) == [[0, 1, 2, 3, 4], [5, 6]]
    # without the shared string, a's and b's drivers are apart (vbench, vnb and 0 are held by ideal sources)
    assert lane.independent_parts([blocks[k] for k in (0, 1, 3, 5)]) == [[0, 2], [1], [3]]
    with pytest.raises(ValueError):
        lane.independent_parts(["not a line"])


def test_transmit_start_solves_each_part_and_retries_with_a_shunt(tmp_path, monkeypatch):
    # Stand-in ngspice: the data part fails unless its deck carries a shunt; every deck prints one node of its own.
    decks = []

    def fake(text, path, minutes=60):
        decks.append((path.name, text))
        if "xtx " in text and "rshunt" not in text:
            path.with_suffix(".log").write_text("Warning: source stepping failed")
            raise RuntimeError(f"ngspice failed on {path.name}")
        node = "xtx.pg" if "xtx " in text else "xtxc.pg" if "xtxc " in text else "xnadrv.pg"
        return f"{node} = 6.9e-01\n"

    monkeypatch.setattr(lane, "run_ngspice", fake)
    setup = deck_setup(tmp_path)
    stimulus = ["vtxd0 txd0_in 0 pwl( 0 0 )\nxtxd0 txd0_in vbench 0 txd0 INVx2_ASAP7_75t_R",
                "vtxclk txclk_in 0 pwl( 0 0 )\nxtxclk txclk_in vbench 0 txclk INVx4_ASAP7_75t_R",
                "vnaa naa_in 0 pwl( 0 0 )\nxnaa naa_in vbench 0 naa INVx4_ASAP7_75t_R"]
    drivers = ["xtx txd0 0 txpad vddd 0 tx_slice", "xtxc txclk 0 txcpad vddc 0 tx_clock",
               "xnstr nvhi nvmid nvlo vnb 0 tx_rstring", "xnadrv naa na_t 0 nvhi nvmid nvlo vnb 0 tx_driver"]
    ic = REAL_TRANSMIT_START(setup, stimulus, drivers, {"txpad": 0.31, "txcpad": 0.36, "na_t": 0.33})
    names = [name for name, _ in decks]
    assert names == ["tx_start_0.sp", "tx_start_0.sp", "tx_start_1.sp", "tx_start_2.sp"]
    first, second = decks[0][1], decks[1][1]
    assert "rshunt" not in first and ".option rshunt=1e+12" in second and "xtxc " not in second
    assert "rhold0 txpad hold0" in second and "rhold1" not in second  # each part with its own pad's hold
    assert "xnstr " in decks[3][1] and "xnadrv " in decks[3][1] and "rhold2 na_t" in decks[3][1]
    assert (tmp_path / "tx_start_0.try0.log").exists()
    values = dict(item[2:].split(")=") for line in ic for item in line[4:].split())
    assert values == {"xdut.xtx.pg": "0.69", "xdut.xtxc.pg": "0.69", "xnadrv.pg": "0.69"}


def test_transmit_start_fails_when_no_shunt_helps(tmp_path, monkeypatch):
    def fake(text, path, minutes=60):
        path.with_suffix(".log").write_text("Error: Transient op failed, timestep too small")
        raise RuntimeError(f"ngspice failed on {path.name}")
    monkeypatch.setattr(lane, "run_ngspice", fake)
    with pytest.raises(RuntimeError):
        REAL_TRANSMIT_START(deck_setup(tmp_path), ["vtxd0 txd0_in 0 pwl( 0 0 )\nxtxd0 txd0_in vbench 0 txd0 INVx2_ASAP7_75t_R"],
                            ["xtx txd0 0 txpad vddd 0 tx_slice"], {"txpad": 0.31})
    tries = sorted(p.name for p in tmp_path.glob("tx_start_0*.log"))
    assert tries == ["tx_start_0.log"] + [f"tx_start_0.try{j}.log" for j in range(len(lane.START_SHUNTS) - 1)]


# ----------------------------------------------------------------------------------------------------------------
# The receivers' start (receive_states, receive_ic)

RX_PRINT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
f6 = 3.512e-01
ib6 = 2.61e-01
xs6.net15 = 3.9e-01
xs6.net13 = 6.75e-01
xs6.n1#dbody = 1.0e-01
f9 = 3.6e-01
ib9 = 2.62e-01
xs9.net15 = 3.8e-01
xs9.net13 = 6.70e-01
"""


def test_receive_states_read_each_code_and_skip_device_nodes():
    st = deck.receive_states_from(RX_PRINT, [6, 9])
    assert st == {6: {"net15": 0.39, "net13": 0.675, "ib": 0.261}, 9: {"net15": 0.38, "net13": 0.67, "ib": 0.262}}
    with pytest.raises(RuntimeError):
        deck.receive_states_from(RX_PRINT, [6, 7])  # no copy at code 7
    with pytest.raises(RuntimeError):
        deck.receive_states_from(RX_PRINT.replace("ib9", "xb9"), [9])  # its ib missing
    with pytest.raises(RuntimeError):
        deck.receive_states_from("", [6])


def test_receive_ic_maps_each_instance_to_its_code():
    st = deck.receive_states_from(RX_PRINT, [6, 9])
    lines = deck.receive_ic(st, {"xa": (9, "iba"), "xb.xamp": (6, "ibb"), "xc": (6, None)})
    values = {}
    for line in lines:
        assert line.startswith(".ic ")
        for item in line[4:].split():
            name, value = item.split("=")
            values[name[2:-1]] = float(value)
    assert values == {"xa.net15": 0.38, "xa.net13": 0.67, "iba": 0.262, "xb.xamp.net15": 0.39,
                      "xb.xamp.net13": 0.675, "ibb": 0.261, "xc.net15": 0.39, "xc.net13": 0.675}
    with pytest.raises(RuntimeError):
        deck.receive_ic(st, {"xa": (5, "iba")})


# ------------------------------------------------------------------------------------------------------------------
# The energy over the whole pattern and over its PRBS7 bits alone, each beside a full-swing inverter's

def bit_currents(data, info, d_flop, values, outside):
    """A current (A) of values[k] over the energy window of the whole run's checked bit k (first + j for this
    segment's checked bit j: [e0 + j UI, e0 + (j + 1) UI) with e0 = the first checked bit's window + d_flop / 2, as
    bits_energy takes it), `outside` before and after the segment's checked bits."""
    UI = measure.UI
    t = data["time"]
    e0 = info["t_start"] + info["n_pre"] * UI + d_flop / 2
    j = np.floor((t - e0) / UI).astype(int)
    inside = (j >= 0) & (j < info["n_checked"])
    out = np.full_like(t, outside)
    out[inside] = np.asarray(values)[info.get("first", 0) + j[inside]]
    return out


# The supplies' currents over the 383 checked bits: the data supply (k + 1) x 10 uA over checked bit k, so that a
# window one bit late or the PRBS7 bits taken from the pattern's end read other means; the clock supply 0.4 mA over
# the PRBS7 bits and 0.8 mA over the runs; 2 mA and 1.6 mA outside the checked bits, so that a window reaching past
# them reads more. The record's 1 ps steps put each step of these currents on a sample: the trapezoid takes half a
# sample of the value beside it at each window's end, some 5e-5 of the energy, hence the tolerance of 5e-4, below
# what one bit late or early moves each figure (0.17 % or more).
N_CHECKED, N_PRBS = 383, 255
I_DATA = 10e-6 * np.arange(1, N_CHECKED + 1)
I_CLOCK = np.where(np.arange(N_CHECKED) < N_PRBS, 0.4e-3, 0.8e-3)
VDD, C_LINE, UI_S = 0.7, 0.82e-12, 125e-12
REL = 5e-4


def energy_run(pattern=None, data_meters=None, clock_meters=None):
    """A synthetic lane (synthetic_lane) whose supplies draw I_DATA and I_CLOCK over its checked bits, placed on
    the flop input's delay that the measurement itself reads; with the meters {path: fraction}, each meter carries
    that fraction of its supply's current (every other meter of the split none)."""
    data, info = synthetic_lane(pattern=pattern)
    d_flop = 1e-12 * lane.measure_lane(*synthetic_lane(), VDD, C_LINE)["delay_flop_ps"]
    i_data = bit_currents(data, info, d_flop, I_DATA, 2e-3)
    i_clock = bit_currents(data, info, d_flop, I_CLOCK, 1.6e-3)
    data["i(vvddd)"], data["i(vvddc)"] = -i_data, -i_clock
    if data_meters is not None:
        for p in deck.meter_paths():
            data[f"i(v.{p})"] = np.zeros_like(i_data)
        for p, f in data_meters.items():
            data[f"i(v.{p})"] = f * i_data
        for p, f in clock_meters.items():
            data[f"i(v.{p})"] = f * i_clock
    return data, info


def expected_energy():
    """The known answers (pJ a bit): the data part, the clock part (an eighth), the full-swing inverter's, for the
    whole pattern ('') and its PRBS7 bits ('_prbs'); 64 rising edges in either (lane_pattern)."""
    pj = lambda i: 1e12 * VDD * UI_S * i
    out = {}
    for tag, n in (("", N_CHECKED), ("_prbs", N_PRBS)):
        data, clock = pj(I_DATA[:n].mean()), pj(I_CLOCK[:n].mean()) / 8
        full = 1e12 * C_LINE * VDD ** 2 * 64 / n
        out[tag] = dict(data=data, clock=clock, total=data + clock, full=full, gain=full / (data + clock), bits=n)
    return out


def assert_energy(r):
    want = expected_energy()
    for tag, w in want.items():
        assert r[f"energy{tag}_data_pj_per_bit"] == pytest.approx(w["data"], rel=REL), tag
        assert r[f"energy{tag}_clock_pj_per_bit"] == pytest.approx(w["clock"], rel=REL), tag
        assert r[f"energy{tag}_pj_per_bit"] == pytest.approx(w["total"], rel=REL), tag
        assert r[f"full_swing{tag}_pj_per_bit"] == pytest.approx(w["full"], rel=1e-12), tag
        assert r[f"energy{tag}_gain"] == pytest.approx(w["gain"], rel=REL), tag
        assert (r[f"energy{tag}_bits"], r[f"energy{tag}_rising_edges"]) == (w["bits"], 64), tag


def test_energy_known_answers_whole_pattern_and_prbs_bits():
    r = lane.measure_lane(*energy_run(), VDD, C_LINE)
    assert_energy(r)
    want = expected_energy()
    # the known answers themselves tell the cases apart: the PRBS7 bits' data mean is 128 x 10 uA, the whole
    # pattern's 192 x, the last 255 bits' 256 x; one bit late reads 129 x; the full-swing densities 0.251 and 0.167
    assert want["_prbs"]["data"] == pytest.approx(1e12 * VDD * UI_S * 1.28e-3)
    assert want[""]["data"] == pytest.approx(1e12 * VDD * UI_S * 1.92e-3)
    assert want["_prbs"]["full"] / want[""]["full"] == pytest.approx(383 / 255)
    late = 1e12 * VDD * UI_S * (I_DATA[1:N_PRBS + 1].mean())
    assert abs(r["energy_prbs_data_pj_per_bit"] / late - 1) > 5e-3
    assert abs(r["energy_prbs_data_pj_per_bit"] / (1e12 * VDD * UI_S * I_DATA[-N_PRBS:].mean()) - 1) > 0.4


@pytest.mark.parametrize("k", [2, 3])
@pytest.mark.parametrize("reverse", [False, True])
def test_energy_over_segments_in_either_order(k, reverse):
    # 2 segments: 192 + 63 PRBS7 bits (the PRBS7 bits cross the boundary, and so does a rising edge's count);
    # 3 segments: 128, 127 and none (a segment without PRBS7 bits adds nothing to their energy)
    runs = [energy_run(pattern=s) for s in lane.Pattern().segments(k)]
    assert [info["n_prbs"] for _, info in runs] == ([192, 63] if k == 2 else [128, 127, 0])
    r = lane.measure_segments(runs[::-1] if reverse else runs, VDD, C_LINE)
    assert_energy(r)


def test_energy_by_block_over_prbs_bits():
    paths = deck.meter_paths()
    data_side = sorted(p for p, (_, side) in paths.items() if side == "data")
    clock_side = sorted(p for p, (_, side) in paths.items() if side == "clock")
    a, b, c = data_side[0], data_side[1], clock_side[0]
    want = expected_energy()
    for fa, fb in ((0.25, 0.75), (0.75, 0.25)):  # unequal shares, in both orders: each figure follows its meter
        r = lane.measure_lane(*energy_run(data_meters={a: fa, b: fb}, clock_meters={c: 1.0}), VDD, C_LINE)
        for tag in ("", "_prbs"):
            assert r[f"energy{tag}_{deck.meter_name(a)}_fj"] == pytest.approx(1e3 * fa * want[tag]["data"], rel=REL)
            assert r[f"energy{tag}_{deck.meter_name(b)}_fj"] == pytest.approx(1e3 * fb * want[tag]["data"], rel=REL)
            assert r[f"energy{tag}_{deck.meter_name(c)}_fj"] == pytest.approx(1e3 * want[tag]["clock"], rel=REL)
            assert r[f"energy{tag}_{deck.meter_name(data_side[2])}_fj"] == 0
        assert_energy(r)
    # a block that draws more over the PRBS7 bits alone than its supply delivered there: that split fails too
    data, info = energy_run(data_meters={a: 0.25, b: 0.75}, clock_meters={c: 1.0})
    d_flop = 1e-12 * lane.measure_lane(*synthetic_lane(), VDD, C_LINE)["delay_flop_ps"]
    # +0.5 mA over the PRBS7 bits, less over the runs by as much charge: the whole pattern's split still adds up
    extra = np.where(np.arange(N_CHECKED) < N_PRBS, 0.5e-3, -0.5e-3 * N_PRBS / (N_CHECKED - N_PRBS))
    assert extra.sum() == pytest.approx(0, abs=1e-12)
    data[f"i(v.{a})"] = data[f"i(v.{a})"] + bit_currents(data, info, d_flop, extra, 0.0)
    with pytest.raises(ValueError, match="PRBS7"):  # (the whole pattern's check, made first, passed)
        lane.measure_lane(data, info, VDD, C_LINE)


def test_energy_missing_inputs_fail():
    paths = deck.meter_paths()
    a = sorted(p for p, (_, side) in paths.items() if side == "data")[0]
    c = sorted(p for p, (_, side) in paths.items() if side == "clock")[0]
    data, info = energy_run(data_meters={a: 1.0}, clock_meters={c: 1.0})
    lane.measure_lane(data, info, VDD, C_LINE)  # every meter recorded: runs
    # a meter of the split missing: no split without that block, and no silent want of it
    one = sorted(p for p in paths if paths[p][0] == "tx_drive")[0]
    del data[f"i(v.{one})"]
    with pytest.raises(ValueError, match="meters"):
        lane.measure_lane(data, info, VDD, C_LINE)
    # n_prbs missing or garbled
    for bad in (None, -1, 384, 12.5, True):
        data, info = energy_run()
        if bad is None:
            del info["n_prbs"]
        else:
            info["n_prbs"] = bad
        with pytest.raises(ValueError, match="n_prbs"):
            lane.measure_lane(data, info, VDD, C_LINE)
    # segments without 'first': their bits can't be placed in the whole run
    runs = [energy_run(pattern=s) for s in lane.Pattern().segments(2)]
    del runs[1][1]["first"]
    with pytest.raises(ValueError, match="first"):
        lane.measure_segments(runs, VDD, C_LINE)
    # a meter recorded in one segment and not the other
    runs = [energy_run(pattern=s) for s in lane.Pattern().segments(2)]
    runs[0][0]["i(v.xdut.xrx.vpxamp)"] = np.full_like(runs[0][0]["time"], 40e-6)
    with pytest.raises(ValueError, match="some segments"):
        lane.measure_segments(runs, VDD, C_LINE)


def test_energy_no_prbs_bit_fails():
    data, info = energy_run()
    info["n_prbs"] = 0
    with pytest.raises(ValueError):  # (the level's drift, read on the PRBS7 bits, fails first)
        lane.measure_lane(data, info, VDD, C_LINE)
    with pytest.raises(ValueError, match="PRBS7"):  # and the energy's window of no bit
        lane.bits_energy([dict(n_checked=128, n_prbs=0), dict(n_checked=127, n_prbs=0)], VDD, {}, "prbs")


def test_rising_edges_known_answers():
    bits = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1], np.uint8)
    assert lane.rising_edges(bits, 2, 7, first=0) == 3  # 0 1 0 1 1 0 1
    assert lane.rising_edges(bits, 2, 2, first=0) == 1  # 0 1
    assert lane.rising_edges(bits, 3, 2, first=0) == 0  # 1 0, the 0 -> 1 into it not counted at the run's start
    assert lane.rising_edges(bits, 3, 2, first=5) == 1  # ... and counted inside the run (the bit before is checked)
    assert lane.rising_edges(bits, 4, 3, first=0) == lane.rising_edges(bits, 4, 3, first=5) == 1  # 0 1 1 after a 1
    assert lane.rising_edges(bits, 5, 2, first=0) == 0  # 1 1
    assert lane.rising_edges(bits, 5, 2, first=5) == 1
    assert lane.rising_edges(bits, 2, 0, first=5) == 0
    with pytest.raises(ValueError):
        lane.bits_energy([], 0.7, {}, "runs")


# ---------------------------------------------------------------------------------------------------- supply networks

def test_lane_deck_puts_each_chiplet_on_its_own_network(tmp_path):
    levels = {"data": 0.31, "clock": 0.37}
    deck_text, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, levels=levels)
    lines = deck_text.replace("\n+ ", " ").splitlines()
    assert f'.include "{lane.SUPPLY_FILE}"' in lines
    assert "xst bt 0 tdd tdc tss hs_chiplet_supply share_d=1" in lines
    assert "xsr br 0 rdd rdc rss hs_chiplet_supply share_d=8" in lines
    assert "vbt bts 0 0.7" in lines and "vbr brs 0 0.7" in lines
    assert not [line for line in lines if line.split()[:1] in (["vvddd"], ["vvddc"], ["vbench"], ["vnb"], ["vchi"])]
    dut = next(line for line in lines if line.startswith("xdut "))
    assert dut.split()[-8:] == ["iref", "pdd_t", "pdc_t", "tss", "pdd_r", "pdc_r", "rss", "halswing_slice"]
    for meter, die, port in (("vmdd_t", "tdd", "pdd_t"), ("vmdc_t", "tdc", "pdc_t"), ("vmdd_r", "rdd", "pdd_r"),
                             ("vmdc_r", "rdc", "pdc_r"), ("vmnb", "tdd", "vnb")):
        assert f"{meter} {die} {port} 0" in lines
        assert f"i({meter})" in info["probes"]
    inverters = {line.split()[0]: line.split()[2:4] for line in lines if line.split() and line.split()[-1].startswith("INVx")}
    assert inverters["xtxd0"] == ["tdd", "tss"] and inverters["xph3"] == ["tdd", "tss"]
    assert inverters["xtxclk"] == ["tdc", "tss"]
    assert inverters["xnaa"] == ["tdd", "tss"] and inverters["xgba"] == ["tdd", "tss"]
    assert inverters["xlrxd0"] == ["rdd", "rss"] and inverters["xlrxck2"] == ["rdd", "rss"]
    # the reference current from the receive die's clock supply, its source less what 1 Mohm carries at the op
    src = next(line for line in lines if line.startswith("iiref "))
    assert src.split()[1:3] == ["rdc", "iref"]
    assert float(src.split()[3]) == pytest.approx(deck.IREF - (0.7 - 0.25) / 1e6, rel=1e-5)
    assert "riref rdc iref 1e+06" in lines
    ic = ic_values(deck_text)
    for node in ("tdd", "tdc", "rdd", "rdc", "pdd_t", "pdc_r", "xst.ed", "xsr.ec", "vnb"):
        assert ic[node] == pytest.approx(0.7), node
    assert ic["tss"] == 0 and ic["rss"] == 0
    assert info["vdd_tx"] == info["vdd_rx"] == 0.7 and info["ripple"] is None
    # the code bits on their die's supply and ground
    assert dut.split()[10:22] == lane.die_code_nets(CODES["dtc"], "tdd", "tss").split()


def test_lane_deck_takes_each_chiplets_level(tmp_path):
    setup = deck_setup(tmp_path)
    setup.header.write_text(setup.header.read_text() + ".param vdd_tx=0.735\n.param vdd_rx=0.665\n")
    deck_text, info = lane.lane_deck(setup, CODES, TAPS, levels={"data": 0.31, "clock": 0.37})
    lines = deck_text.splitlines()
    assert "vbt bts 0 0.735" in lines and "vbr brs 0 0.665" in lines
    assert (info["vdd_tx"], info["vdd_rx"]) == (0.735, 0.665)
    ic = ic_values(deck_text)
    assert ic["tdd"] == pytest.approx(0.735) and ic["rdc"] == pytest.approx(0.665)
    # the serialiser's stand-ins swing to the transmit chiplet's level
    words = [w for w in deck_text[deck_text.index("\nvtxclk "):].split("+ )")[0].split() if w != "+"][4:]
    assert max(float(v) for v in words[1::2]) == pytest.approx(0.735)
    setup.header.write_text(setup.header.read_text() + ".param vdd_rx=0.66.5\n")
    with pytest.raises(ValueError):
        lane.lane_deck(setup, CODES, TAPS)


def test_ripple_deck_adds_the_sines_and_the_jitter(tmp_path):
    plain, _ = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS)
    rip = lane.Ripple(f_hz=1e7)
    deck_text, info = lane.lane_deck(deck_setup(tmp_path), CODES, TAPS, ripple=rip)
    lines = deck_text.splitlines()
    t_low = info["t_start"] + info["n_pre"] * measure.UI
    assert lane.ripple_source("vript", "bt", "bts", 1e7, 0.014, t_low, +1) in lines
    assert lane.ripple_source("vripr", "br", "brs", 1e7, 0.014, t_low, -1) in lines
    assert "vript bt bts 0" in plain.splitlines() and "vripr br brs 0" in plain.splitlines()
    ic = ic_values(deck_text)
    assert ic["tdd"] == pytest.approx(0.7 + float(lane.ripple_wave(0.0, 1e7, 0.014, t_low)), abs=1e-6)
    assert ic["rdd"] == pytest.approx(0.7 - float(lane.ripple_wave(0.0, 1e7, 0.014, t_low)), abs=1e-6)
    draws = np.array(info["jitter_draws"])
    assert len(draws) > 500 and np.std(draws) == pytest.approx(0.5e-12, rel=0.15)
    # every edge of every bench source moved by its draw: the same sources, the same values, other times
    pwl = lambda text, name: [w for w in text[text.index(f"\nv{name} "):].split("+ )")[0].split() if w != "+"][4:]
    for name in ("txd0", "ph1", "txclk", "naa", "gda"):
        a, b = np.array(pwl(plain, name), dtype=float), np.array(pwl(deck_text, name), dtype=float)
        assert a.shape == b.shape and np.array_equal(a[1::2], b[1::2]), name
        moved = np.abs(a[::2] - b[::2])
        assert 0 < moved.max() < 3e-12, name
    # no block meters but the rx_amp ones (the ripple lane carries no energy split), and KLU
    assert not [p for p in info["probes"] if "vpxdrive" in p]
    assert deck.KLU in lines
