"""Tests of the block simulations' measurements (halswing/blocks.py) on signals with known answers; no ngspice."""
import math

import numpy as np
import pytest

from halswing import blocks, deck, measure
from halswing.sim import ngspice

UI = 125e-12


def test_fit_level_recovers_level_and_drift():
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 40)
    t_bits = np.arange(40) * UI
    for level, drift in ((0.34, 2e6), (0.36, -4e6)):
        t_mid = np.mean(t_bits[8:39])
        means = level + drift * (t_bits - t_mid) + 0.02 * (bits - 0.5) + 0.004 * (np.roll(bits, 1) - 0.5)
        got = blocks.fit_level(means, bits, t_bits, 8)
        assert got[0] == pytest.approx(level, abs=1e-6)
        assert got[1] == pytest.approx(drift, rel=1e-3)
        assert got[3] < 1e-9


def test_zero_of_drift_in_both_orders_and_its_failure():
    tau = 6e-9
    level = 0.3447
    s = lambda l: (level - l) / tau
    for a, b in ((0.33, 0.36), (0.36, 0.33)):
        got, t = blocks.zero_of_drift(a, s(a), b, s(b))
        assert got == pytest.approx(level, abs=1e-9)
        assert t == pytest.approx(tau, rel=1e-9)
    with pytest.raises(RuntimeError):
        blocks.zero_of_drift(0.33, -1e6, 0.36, 1e6)  # drift rising with the level: no settled level


def test_crossings_and_paired_delays():
    t = np.arange(0, 2e-9, 1e-13)
    v = np.sin(2 * np.pi * 1e9 * t)
    up = blocks.crossing_times(t, v, 0.0, 1, 0.1e-9, 1.9e-9)
    dn = blocks.crossing_times(t, v, 0.0, -1, 0.1e-9, 1.9e-9)
    assert np.allclose(up, [1e-9], atol=1e-14)
    assert np.allclose(dn, [0.5e-9, 1.5e-9], atol=1e-14)
    w = np.sin(2 * np.pi * 1e9 * (t - 30e-12))
    later = blocks.crossing_times(t, w, 0.0, -1, 0.1e-9, 1.99e-9)
    assert np.allclose(blocks.paired_delays(dn, later, 100e-12), 30e-12, atol=1e-14)
    assert len(blocks.paired_delays(dn, later, 20e-12)) == 0


def test_bit_levels():
    t = np.arange(0, 12 * UI, 1e-12)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 0])
    v = 0.3 + 0.05 * bits[np.clip((t // UI).astype(int), 0, 9)]
    got = blocks.bit_levels(t, v, 0.0, 10, delay=0.0)
    assert np.allclose(got, 0.3 + 0.05 * bits, atol=1e-3)
    with pytest.raises(RuntimeError):
        blocks.bit_levels(t, v, 0.0, 12, delay=UI)


def test_level_prbs_window_falls_on_its_phase():
    p = measure.prbs7(254)
    got = blocks.level_prbs(40)
    assert np.array_equal(got[blocks.LEVEL_SKIP:blocks.LEVEL_SKIP + 20], p[114:134])


NETLIST = """
.subckt rx_amp in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=10
N2 out in vss vss nmos_lvt l=20n nfin=7
N3 xp0 c6 vdd vdd pmos_lvt l=20n nfin=1
N4 out in xp0 vdd pmos_lvt l=20n nfin=2
N15 out in xn0 vss nmos_lvt l=20n nfin=4
N16 xn0 c0 vss vss nmos_lvt l=20n nfin=2
N17 out in xn5 vss nmos_lvt l=20n nfin=3
N18 xn5 c5 vss vss nmos_lvt l=20n nfin=1
.ends
.subckt tx_drive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pad vdd vss
NMNB pad ng vss vss nmos_lvt l=20n nfin=27
NMPB pad pg vdd vdd pmos_lvt l=20n nfin=34
NN0 xn0 ng vss vss nmos_lvt l=20n nfin=10
NNS0 pad c0 xn0 vss nmos_lvt l=20n nfin=21
.ends
"""


def test_fins_from_netlist():
    main, legs = blocks.rx_amp_fins(NETLIST)
    assert main == {"n": 7, "p": 10}
    assert legs["n"] == [4, 0, 0, 0, 0, 3] and legs["p"] == [2, 0, 0, 0, 0, 0]
    assert blocks.tx_drive_fins(NETLIST) == ([27, 10], [34])
    with pytest.raises(ValueError):
        blocks.rx_amp_fins(NETLIST.replace(".subckt rx_amp", ".subckt rx_other"))
    with pytest.raises(ValueError):
        blocks.subckt_devices(NETLIST.replace("nfin=27", "w=1u"), "tx_drive")


# rx_amp on local rails (a header to vdda, a footer to vssa, as the bias-generated amplifier has them): the main
# devices and the legs read the same as on the rails; a bias device whose gate is not `in` is not counted.
LOCAL = """
.subckt rx_amp in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss
N1 out in net13 vdd pmos_lvt l=20n nfin=17
N2 out in net14 vss nmos_lvt l=20n nfin=12
N3 net1 c6 net13 vdd pmos_lvt l=20n nfin=1
N4 out in net1 vdd pmos_lvt l=20n nfin=1
N15 out in net7 vss nmos_lvt l=20n nfin=5
N16 net7 c0 net14 vss nmos_lvt l=20n nfin=2
N43 net13 net15 vdd vdd pmos_lvt l=20n nfin=51
N44 net14 net16 vss vss nmos_lvt l=20n nfin=36
N38 net15 net19 net24 vdd pmos_lvt l=20n nfin=1
.ends
"""


def test_fins_from_netlist_on_local_rails():
    main, legs = blocks.rx_amp_fins(LOCAL)
    assert main == {"n": 12, "p": 17}
    assert legs["n"] == [5, 0, 0, 0, 0, 0] and legs["p"] == [1, 0, 0, 0, 0, 0]
    # a second input device on a leg's node counts with that leg; the main device moved onto it leaves no n main
    extra = LOCAL.replace(".ends", "N9 out in net7 vss nmos_lvt l=20n nfin=3\n.ends")
    assert blocks.rx_amp_fins(extra) == ({"n": 12, "p": 17}, {"n": [8, 0, 0, 0, 0, 0], "p": [1, 0, 0, 0, 0, 0]})
    with pytest.raises(ValueError):
        blocks.rx_amp_fins(LOCAL.replace("N2 out in net14", "N2 out in net7"))
    with pytest.raises(ValueError):
        blocks.rx_amp_fins(LOCAL.replace("N1 out in net13", "N1 out in net1"))  # no p main device left
    with pytest.raises(ValueError):
        blocks.rx_amp_fins(LOCAL.replace("N4 out in net1", "N4 net2 in net1"))  # an input device off out


def test_printed():
    assert blocks.printed("x = 1\ngain_lf = 2.5e+01\n", "gain_lf") == 25.0
    with pytest.raises(RuntimeError):
        blocks.printed("gain = 3\n", "gain_lf")


def synthetic_vernier(flip=5e-12, window=(-1e-12, 12e-12), tcq=30e-12, vdd=0.7, swap=False, flip_fall=None,
                      tcq_fall=None):
    """ck, d and q of the vernier probes with a flop that takes the new bit when data - ck < flip (else the bit
    before it), and whose clock-to-q grows to 1.3 tcq inside `window` (swap: the decision the wrong way round, a
    broken flop); tcq_fall, when given, is q's clock-to-q when it falls (tcq when it rises), as rx_saff's q falls
    slower than it rises."""
    step = 0.2e-12
    n_cyc = blocks.FLOP_CYCLES + 2
    t_first = 4 * UI
    t = np.arange(0, t_first + (n_cyc + 1) * blocks.CK_PERIOD, step)
    ck_rises = t_first + np.arange(n_cyc) * blocks.CK_PERIOD
    ck = np.zeros_like(t)
    for r in ck_rises:
        ck[(t >= r) & (t < r + blocks.CK_PERIOD / 2)] = vdd
    ck = np.convolve(ck, np.ones(20) / 20, mode="same")  # 4 ps edges
    data = {"time": t, "v(ck)": ck}
    for p in range(blocks.FLOP_PROBES):
        d = np.zeros_like(t)
        q = np.zeros_like(t)
        level = 0
        q_was = 0
        for j in range(n_cyc):
            te = ck_rises[j] + blocks.FLOP_FIRST + (p * blocks.FLOP_CYCLES + j) * blocks.FLOP_STEP
            d[t >= te] = vdd * (1 - level)
            level = 1 - level
            off = te - ck_rises[j]
            rising = level == 1
            new = (off < (flip if rising or flip_fall is None else flip_fall)) != swap
            took = level if new else 1 - level  # late: the data as it was before its edge
            base = tcq_fall if (tcq_fall is not None and q_was == 1 and took == 0) else tcq
            delay = base * (1.3 if window[0] < off < window[1] else 1.0)
            q[t >= ck_rises[j] + delay] = vdd * took
            q_was = took
        data[f"v(d{p})"] = np.convolve(d, np.ones(25) / 25, mode="same")
        data[f"v(q{p})"] = np.convolve(q, np.ones(25) / 25, mode="same")
    return data, t_first + 1.5 * blocks.CK_PERIOD


def test_measure_aperture_known_flop():
    data, t_from = synthetic_vernier()
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["flip_s"] == pytest.approx(5e-12, abs=1.2e-12)
    assert got["tcq_s"] == pytest.approx(30e-12, abs=1.5e-12)
    assert got["window_s"] == pytest.approx(13e-12, abs=2.5e-12)
    assert got["setup_s"] + got["hold_s"] == pytest.approx(got["window_s"])
    assert got["flip_rise_s"] == pytest.approx(5e-12, abs=1.2e-12) and got["flip_fall_s"] == pytest.approx(5e-12, abs=1.2e-12)


def test_measure_aperture_clean_against_the_way_q_moves():
    # q falls 25 % slower than it rises (rx_saff: 38.5 against 31.4 ps at tt): each capture is clean against its
    # own way's clock-to-q, so both directions keep their clean captures on both sides whichever way has more
    # captures far ahead (one median over both ways left 2 clean fall captures of the new bit in the vernier at tt)
    data, t_from = synthetic_vernier(tcq=30e-12, tcq_fall=37.5e-12)
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["tcq_rise_s"] == pytest.approx(30e-12, abs=1.5e-12)
    assert got["tcq_fall_s"] == pytest.approx(37.5e-12, abs=1.5e-12)
    for key in ("rise", "fall"):
        assert got[f"clean_new_{key}"] >= 10 and got[f"clean_old_{key}"] >= 10, (key, got)
    assert got["flip_s"] == pytest.approx(5e-12, abs=1.2e-12)
    assert got["window_s"] == pytest.approx(13e-12, abs=2.5e-12)
    # the reverse (q rises slower): the same
    data, t_from = synthetic_vernier(tcq=37.5e-12, tcq_fall=30e-12)
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["tcq_rise_s"] == pytest.approx(37.5e-12, abs=1.5e-12) and got["tcq_fall_s"] == pytest.approx(30e-12, abs=1.5e-12)
    assert min(got[f"clean_{side}_{key}"] for side in ("new", "old") for key in ("rise", "fall")) >= 10


def test_measure_aperture_later_flip_and_wrong_flop():
    data, t_from = synthetic_vernier(flip=12e-12, window=(5e-12, 20e-12))
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["flip_s"] == pytest.approx(12e-12, abs=1.2e-12)
    data, t_from = synthetic_vernier(swap=True)  # takes the old bit early and the new one late: never flips right
    with pytest.raises(RuntimeError):
        blocks.measure_aperture(data, 0.7, t_from)


def test_measure_aperture_missing_probe_raises():
    data, t_from = synthetic_vernier()
    del data["v(q3)"]
    with pytest.raises(KeyError):
        blocks.measure_aperture(data, 0.7, t_from)


def test_measure_aperture_spans_both_edge_directions():
    data, t_from = synthetic_vernier(flip=3e-12, flip_fall=9e-12, window=(-20e-12, -19e-12))
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["flip_rise_s"] == pytest.approx(3e-12, abs=1.2e-12)
    assert got["flip_fall_s"] == pytest.approx(9e-12, abs=1.2e-12)
    assert got["window_s"] == pytest.approx(6e-12, abs=2e-12)
    assert got["flip_s"] == pytest.approx(6e-12, abs=1.2e-12)
    data, t_from = synthetic_vernier(flip=9e-12, flip_fall=3e-12, window=(-20e-12, -19e-12))
    got = blocks.measure_aperture(data, 0.7, t_from)
    assert got["flip_rise_s"] == pytest.approx(9e-12, abs=1.2e-12) and got["flip_fall_s"] == pytest.approx(3e-12, abs=1.2e-12)


def test_interpolate_codes_and_end_guesses():
    got = blocks.interpolate_codes({4: 0.28, 7: 0.34, 10: 0.40}, [5, 6, 8, 12])
    assert got[5] == pytest.approx(0.30) and got[6] == pytest.approx(0.32) and got[8] == pytest.approx(0.36)
    assert got[12] == pytest.approx(0.40)  # beyond the last known code: its value
    ends = blocks.end_guesses({4: 0.28, 7: 0.31, 10: 0.40}, [3, 2, 11])  # steps 10 mV low, 30 mV high
    g = blocks.END_GROWTH
    assert ends[3] == pytest.approx(0.28 - 0.01 * g)
    assert ends[2] == pytest.approx(0.28 - 0.01 * (g + g ** 2))
    assert ends[11] == pytest.approx(0.40 + 0.03 * g)
    with pytest.raises(ValueError):
        blocks.end_guesses({4: 0.28, 7: 0.31, 10: 0.40}, [7])


def test_level_plan_covers_every_code_once():
    codes = list(blocks.PAIR_CODES) + list(blocks.SINGLE_CODES) + list(blocks.END_CODES) + list(blocks.END_BETWEEN)
    assert sorted(codes) == list(range(13))
    for c in blocks.END_BETWEEN:  # each interpolated code has simulated codes on both sides
        assert c - 1 not in blocks.END_BETWEEN and c + 1 not in blocks.END_BETWEEN and 0 < c < 12


def _exponential_lines(levels, taus, monkeypatch, short_bias=0.0):
    """Replaces run_copies by lines that settle exponentially to `levels` (per code, V) with `taus` (s): each fit
    is the level at t_mid and its drift, as an exact fit of a settling line would read them; a data copy of the
    short form (no n_bits of its own) reads short_bias more, as 20 bits of PRBS7 do."""
    calls = []

    def fake(runner, name, copies, n_bits, skip, states, tmax=None, half_swing=None, workers=None):
        calls.append((name, [c.tag for c in copies], copies))
        fits = {}
        for c in copies:
            forms = [(c.n_bits or n_bits, c.skip or skip, [("d", c.tag)] + [(n, f"{c.tag}_{n}") for n in c.fit_nbrs],
                      not c.n_bits)]
            if c.short_tag:  # a long copy's first bits, fitted as a short copy's
                forms.append((n_bits, skip, [("d", c.short_tag)], True))
            for nb, sk, tags, short in forms:
                t_mid = 2 * UI + (sk + (nb - 1 - sk) / 2) * UI
                for line, tag in tags:
                    code, start = c.code_of(line), c.start_of(line)
                    pattern = "c" if c.tag.startswith("c") and line == "d" else "p"
                    lv = levels[code] + (0.01 if pattern == "c" else 0.0)
                    if pattern == "p" and line == "d" and short:
                        lv += short_bias
                    tau = taus[code]
                    lvl = lv + (start - lv) * math.exp(-t_mid / tau)
                    fits[tag] = (lvl, (lv - lvl) / tau, t_mid, 0.0, start)
        return fits, {c.tag: {"tag": c.tag} for c in copies}  # stand-ins for the waveforms

    monkeypatch.setattr(blocks, "run_copies", fake)
    return calls


def test_settled_levels_on_exponential_lines(monkeypatch):
    levels = np.array([138, 190, 231, 266, 286, 304, 318, 329, 347, 365, 397, 467, 520]) * 1e-3
    taus = np.array([1.2, 1.3, 1.5, 1.7, 1.95, 2.18, 2.33, 2.33, 2.33, 2.23, 2.1, 1.9, 1.7]) * 1e-9
    calls = _exponential_lines(levels, taus, monkeypatch)
    out = blocks.settled_levels(None, 6, 0.35, {}, say=lambda s: None)
    assert [c[0] for c in calls] == ["levels_pairs", "levels_data"]
    assert len(calls[0][1]) == 2 * len(blocks.PAIR_CODES) + 2
    singled = set(blocks.CENTRE_CODES) | set(blocks.SINGLE_CODES)
    assert singled == {5, 6, 7, 8, 9}
    # one deck a singled code and an end code: the long copy's first bits stand for the short copy of its code, the
    # outer pair codes keep their pairs' levels
    assert len(calls[1][1]) == len(singled) + len(blocks.END_CODES) + 2  # and the clock's two copies
    clocks = [c for c in calls[1][2] if c.clock_fronts]
    assert [c.tx_code for c in clocks] == [7, 8] and clocks[0].clock_fronts == (6,)  # no threshold given: 7 and 8
    assert out["clock_waves"] == {7: {"tag": "c7"}, 8: {"tag": "c8"}}
    assert not {f"p{c}" for c in set(blocks.PAIR_CODES) - singled} & set(calls[1][1])
    long = [c for c in calls[1][2] if c.n_bits]
    assert len(long) == 1 and long[0].n_bits == blocks.LEVEL_SKIP_LONG + blocks.LEVEL_FIT_LONG + 1
    assert long[0].tx_code == out["long_code"] == 8  # its start (352 mV, between the pairs at 7 and 10) nearest vmid
    assert long[0].short_tag == "p8" and "p8" not in calls[1][1]
    err = np.abs(out["prbs"] - levels)
    assert np.all(err[4:11] < 0.5e-3), err * 1e3  # codes 4..10: within half a mV
    assert np.all(err < 12e-3), err * 1e3          # the ends: within 12 mV (1, 3, 11 interpolated)
    assert out["clock"][6] - out["prbs"][6] == pytest.approx(0.01, abs=0.5e-3)
    # the clock's own levels at 6 (its pair), 7, 8 (its copies), 10 mV above the data line's level in these lines;
    # elsewhere the data's level moved by the difference at the nearest of them
    assert np.abs(out["clock"][6:9] - levels[6:9] - 0.01).max() < 0.5e-3
    assert sorted(out["clock_own"]) == [6, 7, 8]
    assert out["clock"][2] - out["prbs"][2] == pytest.approx(out["clock"][6] - out["prbs"][6], abs=1e-9)
    assert out["clock"][11] - out["prbs"][11] == pytest.approx(out["clock"][8] - out["prbs"][8], abs=1e-9)
    for code in blocks.PAIR_CODES:
        assert out["tau_s"]["prbs"][code] == pytest.approx(taus[code], rel=1e-6)


@pytest.mark.parametrize("theta, code, codes", [(0.37, 8, [8, 9]), (0.35, 7, [7, 8]), (0.10, 4, [4, 5]),
                                               (0.60, 10, [9, 10])])
def test_settled_levels_put_the_clock_copies_either_side_of_its_threshold(monkeypatch, theta, code, codes):
    # The first estimates: the data pairs' interpolation plus the clock pair's difference at code 6 (13.3 mV in
    # these lines), 342.3 mV at code 7, 365.0 at 8, 387.7 at 9.
    levels = np.array([138, 190, 231, 266, 286, 304, 318, 329, 347, 365, 397, 467, 520]) * 1e-3
    calls = _exponential_lines(levels, np.full(13, 2e-9), monkeypatch)
    out = blocks.settled_levels(None, 6, 0.35, {}, say=lambda s: None, clock_fronts=(5, 3, 7), clock_theta=theta)
    clocks = [c for c in calls[1][2] if c.clock_fronts]
    estimate = {c.tx_code: c.start for c in clocks}
    assert list(estimate) == codes and list(out["clock_waves"]) == codes
    assert all(c.clock_fronts == (5, 3, 7) for c in clocks)
    assert abs(out["clock"][code] - levels[code] - 0.01) < 0.5e-3


def test_clock_copy_code_takes_the_highest_below_the_threshold():
    est = {c: 0.30 + 0.015 * (c - 4) for c in blocks.CLOCK_CODES}  # 300 mV at 4 .. 390 mV at 10
    assert blocks.clock_copy_code(est, 0.346) == 7 and blocks.clock_copy_code(est, 0.344) == 6
    assert blocks.clock_copy_code(est, 0.2) == 4 and blocks.clock_copy_code(est, 0.5) == 10
    # the two copies: that code and the one above (below at the top), their estimates either side of theta
    assert blocks.clock_copy_codes(est, 0.346) == (7, 8) and blocks.clock_copy_codes(est, 0.344) == (6, 7)
    assert blocks.clock_copy_codes(est, 0.2) == (4, 5) and blocks.clock_copy_codes(est, 0.5) == (9, 10)


def test_settled_levels_refuse_non_monotonic_levels(monkeypatch):
    levels = np.array([138, 190, 231, 266, 286, 304, 318, 329, 300, 365, 397, 467, 520]) * 1e-3  # code 8 below 7
    _exponential_lines(levels, np.full(13, 2e-9), monkeypatch)
    with pytest.raises(RuntimeError):
        blocks.settled_levels(None, 6, 0.35, {}, say=lambda s: None)


def test_runner_retries_each_deck_that_stops_and_no_other(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, path, minutes=10):
        seen.append((path.stem, text.strip()))
        path.with_suffix(".log").write_text("log")
        if text.strip() == "first" and path.stem in ("d0", "d1"):
            raise RuntimeError("ngspice failed on x: ['Timestep too small']")
        if text.strip() == "bad":
            raise RuntimeError("ngspice failed on x: ['Error: no such vector']")
        return "analysis done"

    monkeypatch.setattr(ngspice, "run_ngspice", fake_run)
    setup = type("S", (), {"folder": tmp_path})()
    runner = ngspice.Runner(setup, say=lambda s: None)
    decks = [(f"d{k}", ["first"], ["second"]) for k in range(4)]
    runner.run_many("g", decks, workers=1)
    # d0 and d1 stopped and took their second form; d2 and d3 ran their first form, after the two retries too
    assert sorted(seen) == sorted([("d0", "first"), ("d0", "second"), ("d1", "first"), ("d1", "second"),
                                   ("d2", "first"), ("d3", "first")])
    assert runner.retried == ["d0", "d1"] and (tmp_path / "d0.first.log").exists()
    seen.clear()
    runner.run_many("h", [("d2", ["first"], ["second"])])  # a later group: its first form still
    assert seen == [("d2", "first")]
    with pytest.raises(RuntimeError):  # no second form: the failure stands
        runner.run_many("k", [("d0", ["first"], None)], workers=1)
    with pytest.raises(RuntimeError):  # another error than a stop takes no second form
        runner.run_many("m", [("e", ["bad"], ["second"])], workers=1)


def test_line_copy_restore_outputs_drive_no_line():
    nb = 12
    bits = measure.prbs7(nb)
    c = blocks.LineCopy("t1", 7, bits, 0.33, {"a": measure.prbs7(nb, state=0x11), "b": measure.prbs7(nb, state=0x5A)},
                        6, 0.335, 6)
    lines = blocks.line_copy(c, 2 * UI, 0.7, 0.05)
    restore_out = [l.split()[2] for l in lines if l.startswith("x") and l.split()[-1] == "rx_restore"]
    assert len(restore_out) == 1  # the victim's; each neighbour carries its receiver's load on its far bump
    loads = [l.split() for l in lines if l.startswith("cn")]
    assert sorted(f[1] for f in loads) == ["rat1", "rbt1"] and all(f[2] == "0" for f in loads)
    assert [l.split()[1] for l in lines if l.split()[-1] == "rx_amp"] == ["rpt1"]
    ports = {"tpt1", "rpt1", "tat1", "rat1", "tbt1", "rbt1"}
    assert not set(restore_out) & ports
    for net in restore_out:  # each restore output is on its own instance only (a load, driving nothing else)
        users = [l for l in lines if l.startswith(("x", "c", "r", "v", "i")) and net in l.split()[1:-1]]
        assert len(users) == 1, users


def test_clock_delay_reads_the_late_edge_and_refuses_a_dead_clock():
    t = np.arange(0, 4 * UI + 4 * blocks.CK_PERIOD, 0.5e-12)
    for delay in (32e-12, 119e-12):  # a healthy buffer and one four times slower
        phase = (t - 4 * UI - delay) % blocks.CK_PERIOD
        ck = np.where(phase < blocks.CK_PERIOD / 2, 0.7, 0.0)
        assert blocks.clock_delay(t, ck, 0.7, 4 * UI, 3) == pytest.approx(delay, abs=1e-12)
    with pytest.raises(RuntimeError):
        blocks.clock_delay(t, np.zeros_like(t), 0.7, 4 * UI, 3)


def front_end_case(q=0.8e-12, d0=12e-12, direction=1):
    """A bump of ramps with unequal slopes through 0.35 V, and the flop-input edges of a front end that switches
    when the overdrive's integral reaches q (V s), d0 later, at thresholds 0.34 and 0.36 V."""
    t = np.arange(0.0, 4e-9, 0.25e-12)
    v = np.full(len(t), 0.30 if direction > 0 else 0.40)
    starts = [0.5e-9, 1.5e-9, 2.5e-9]
    slopes = [0.5e9, 1.0e9, 2.0e9]  # V/s
    for t0, k in zip(starts, slopes):
        seg = (t >= t0) & (t < t0 + 0.8e-9)
        ramp = np.clip(0.30 + k * (t - t0), 0.30, 0.40)
        v[seg] = ramp[seg] if direction > 0 else (0.70 - ramp)[seg]
    pairs = []
    for theta in (0.34, 0.36):
        for t0 in starts:
            c = blocks.crossing_times(t, v, theta, direction, t0, t0 + 0.8e-9)[0]
            tg, integral = blocks.overdrive_integral(t, v, c, theta, direction)
            pairs.append((c, theta, c + np.interp(q, integral, tg) + d0))
    return t, v, pairs


@pytest.mark.parametrize("q, d0, direction", [(0.8e-12, 12e-12, 1), (0.3e-12, 40e-12, 1), (0.8e-12, 12e-12, -1)])
def test_fit_front_end_recovers_charge_and_fixed_delay(q, d0, direction):
    t, v, pairs = front_end_case(q, d0, direction)
    got_q, got_d, rms = blocks.fit_front_end(t, v, pairs, direction, charges=np.linspace(0.05e-12, 2e-12, 391))
    assert got_q == pytest.approx(q, rel=0.02)
    assert got_d == pytest.approx(d0, abs=0.3e-12)
    assert rms < 0.2e-12


def test_fit_front_end_refuses_too_few_edges_or_one_threshold():
    t, v, pairs = front_end_case()
    assert blocks.fit_front_end(t, v, pairs[:3], 1)[0] == 0.0
    one = [x for x in pairs if x[1] == 0.34]
    assert blocks.fit_front_end(t, v, one, 1)[0] == 0.0


def test_vernier_shift_follows_clock_and_data_chain():
    assert blocks.vernier_shift(blocks.FLOP_CK_REF, blocks.FLOP_D_REF) == pytest.approx(0.0, abs=1e-15)
    # a slower clock moves the data edges later; a slower data chain moves them earlier (both orders)
    assert blocks.vernier_shift(blocks.FLOP_CK_REF + 20e-12, blocks.FLOP_D_REF) == pytest.approx(20e-12, abs=1e-15)
    assert blocks.vernier_shift(blocks.FLOP_CK_REF, blocks.FLOP_D_REF + 20e-12) == pytest.approx(-20e-12, abs=1e-15)
    assert blocks.vernier_shift(55.3e-12, 76.2e-12) == pytest.approx(-19.1e-12, abs=0.06e-12)


def test_data_delay_reads_both_edges_and_refuses_a_dead_input():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    t_first = 4 * UI
    r, f = blocks.still_edges(t_first)
    d = 0.7 * ((t > r + 30e-12) & (t < f + 50e-12))  # rises 30 ps, falls 50 ps after its PWL edges
    assert blocks.data_delay(t, d, 0.7, t_first) == pytest.approx(40e-12, abs=1e-12)
    with pytest.raises(RuntimeError):
        blocks.data_delay(t, np.zeros_like(t), 0.7, t_first)


def test_flop_pre_run_drives_d_up_then_down(tmp_path):
    # The pre-run's PWL carries d's complement (three inverters): high before the first edge, low after it, high
    # again after the second; a swapped pair would leave d with no rising edge (data_delay then raises).
    (tmp_path / "kit_cells.spice").write_text("* kit cells (test)\n")
    (tmp_path / "h.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")  # the corner's header: the decks read the line's scales from it
    setup = ngspice.Setup(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 0.7, "tt")
    lines, probes, t_first, t_end = blocks.flop_deck(setup, 3, still=True)
    text = "\n".join(lines)
    start = text.index("vd0 ")
    body = text[start:text.index(")", start)].split("pwl(")[1].replace("\n+", " ").split()
    pts = np.array([float(x) for x in body]).reshape(-1, 2)
    r, f = blocks.still_edges(t_first)
    at = lambda x: np.interp(x, pts[:, 0], pts[:, 1])
    assert at(r - 20e-12) == pytest.approx(0.7) and at(r + 20e-12) == pytest.approx(0.0)
    assert at(f + 20e-12) == pytest.approx(0.7)


def test_a_path_slower_than_a_ui_is_measured_not_stuck():
    # at ss with doubled wires the front end's falls take about 140 ps: paired, not taken as stuck
    a = np.array([1e-9, 1.5e-9, 2.25e-9])
    assert np.allclose(blocks.paired_delays(a, a + 140e-12, blocks.PATH_SPAN), 140e-12)
    # an output that never comes within the span pairs nothing
    assert len(blocks.paired_delays(a, a + blocks.PATH_SPAN + 10e-12, blocks.PATH_SPAN)) == 0
    assert blocks.PATH_SPAN <= 2 * UI  # same-direction crossings of a line are at least 2 UI apart


def test_settled_levels_second_group_neighbours_at_the_victims_code(monkeypatch):
    # Near the trained codes both neighbours run the victim's own code from its start (as in the lane and in the
    # transmitter sweeps); at the ends of the range they run code 6.
    levels = np.array([138, 190, 231, 266, 286, 304, 318, 329, 347, 365, 397, 467, 520]) * 1e-3
    calls = _exponential_lines(levels, np.full(13, 2e-9), monkeypatch)
    blocks.settled_levels(None, 6, 0.35, {}, say=lambda s: None)
    second = {c.tx_code: c for c in calls[1][2] if not c.n_bits and not c.clock_fronts}
    second.update({c.tx_code: c for c in calls[1][2] if c.short_tag})  # the long copy stands for its code's short one
    for code in set(blocks.CENTRE_CODES) | set(blocks.SINGLE_CODES):
        c = second[code]
        assert c.code_of("a") == c.code_of("b") == code and c.start_of("a") == c.start_of("b") == c.start
    for c in (c for c in calls[1][2] if c.clock_fronts):  # the clock's copies: neighbours at the clock's code
        assert c.code_of("a") == c.code_of("b") == c.tx_code and c.start_of("a") == second[c.tx_code].start
    for code in blocks.END_CODES:
        assert second[code].code_of("a") == second[code].code_of("b") == 6
    for c in calls[0][2]:  # the pairs' neighbours at code 6
        assert c.code_of("a") == c.code_of("b") == 6


@pytest.mark.parametrize("bias", [+0.005, -0.005])
def test_settled_levels_take_the_short_fits_bias_from_the_long_copy(monkeypatch, bias):
    # Short fits that read 5 mV off (either way): the codes near vmid come out right, the ends keep the bias.
    levels = np.array([138, 190, 231, 266, 286, 304, 318, 329, 347, 365, 397, 467, 520]) * 1e-3
    _exponential_lines(levels, np.full(13, 2e-9), monkeypatch, short_bias=bias)
    out = blocks.settled_levels(None, 6, 0.35, {}, say=lambda s: None)
    assert out["bias_v"] == pytest.approx(-bias, abs=0.2e-3)
    near = sorted(set(blocks.PAIR_CODES) | set(blocks.SINGLE_CODES))
    assert np.all(np.abs(out["prbs"][near] - levels[near]) < 0.5e-3)
    for code in blocks.END_CODES:
        assert out["prbs"][code] - levels[code] == pytest.approx(bias, abs=12e-3)


@pytest.mark.parametrize("ck_rises", [False, True])
def test_flop_aperture_without_a_clock_is_a_whole_ui(monkeypatch, tmp_path, ck_rises):
    # The pre-run's ck never rises (an rx_clkbuf that can't pull it up): the flop has no window to capture in, and
    # its aperture is the whole UI; with a ck that rises, the vernier runs: its deck is faked and measure_aperture is
    # replaced by a stand-in that records what it was given, so that flop_aperture's own figures are checked and
    # nothing it raises is let through.
    setup = type("S", (), {"folder": tmp_path, "vdd": 0.7})()
    t_first = 4 * UI
    monkeypatch.setattr(blocks, "flop_deck",
                        lambda setup, n, shift=0.0, still=False: (["* deck"], [], t_first, 20 * UI))
    runs = []
    monkeypatch.setattr(ngspice.Runner, "run_many", lambda self, group, decks, **kw: runs.append(group))
    t = np.arange(0.0, 20 * UI, 1e-12)
    d_up, d_dn = blocks.still_edges(t_first)
    d0 = np.where((t > d_up + 20e-12) & (t < d_dn + 20e-12), 0.7, 0.0)
    ck = 0.35 + 0.3 * np.sin(2 * np.pi * t / blocks.CK_PERIOD - 0.3) if ck_rises else np.zeros_like(t)
    read = []

    def read_wrdata(path, probes):
        read.append(path.name)
        return {"time": t, "v(ck)": ck, "v(d0)": d0}

    monkeypatch.setattr(blocks.waves, "read_wrdata", read_wrdata)
    measured = []

    def measure_aperture(data, vdd, t_from):
        measured.append((data, vdd, t_from))
        return {"window_s": 10e-12}

    monkeypatch.setattr(blocks, "measure_aperture", measure_aperture)
    runner = ngspice.Runner(setup, say=lambda s: None)
    got = blocks.flop_aperture(runner)
    if ck_rises:
        # ck rises at vdd/2 where its sine's phase is 0: 0.3 / (2 pi) of a clock period after each nominal edge
        # t_first + j CK_PERIOD (the formula of the sine above); d follows its PWL edges by 20 ps.
        ck_delay = 0.3 / (2 * np.pi) * blocks.CK_PERIOD
        assert runs == ["flop_clock", "flop"] and read == ["flop_clock.dat", "flop.dat"]
        assert got["clock_stuck"] == 0 and got["window_s"] == 10e-12
        assert got["ck_delay_s"] == pytest.approx(ck_delay, abs=0.5e-12)
        assert got["d_delay_s"] == pytest.approx(20e-12, abs=2e-12)
        assert got["vernier_shift_s"] == blocks.vernier_shift(got["ck_delay_s"], got["d_delay_s"])
        assert len(measured) == 1
        data, vdd, t_from = measured[0]
        assert data["v(ck)"] is ck and vdd == 0.7
        assert t_from == pytest.approx(t_first + 1.5 * blocks.CK_PERIOD + got["vernier_shift_s"])
        return
    assert runs == ["flop_clock"] and read == ["flop_clock.dat"] and not measured and got["clock_stuck"] == 1
    assert got["window_s"] == pytest.approx(UI) and got["setup_s"] + got["hold_s"] == pytest.approx(UI)
    assert got["setup_rise_s"] + got["hold_rise_s"] == pytest.approx(UI)
    assert got["d_delay_s"] == pytest.approx(20e-12, abs=2e-12)


def _copies_on_known_lines(monkeypatch, tmp_path, level_of):
    """run_copies with its decks not run: each copy's victim bump reads level_of(tag, t) (V), the neighbours' 0."""
    monkeypatch.setattr(blocks, "channel_ic_netlist", lambda setup: tmp_path / "channel_ic.spice")
    monkeypatch.setattr(ngspice.Runner, "run_many", lambda self, group, decks, **kw: [""] * len(decks))
    (tmp_path / "kit_cells.spice").write_text("")

    def read(path, probes):
        tag = path.stem.split("_", 1)[1]
        t = np.arange(0.0, 200 * UI, 1e-12)
        return {"time": t, probes[0]: level_of(tag, t), **{p: np.zeros_like(t) for p in probes[1:]}}

    monkeypatch.setattr(blocks.waves, "read_wrdata", read)
    # the receivers' start states (an ngspice run) stand in: one bias node a code
    monkeypatch.setattr(deck, "receive_states", lambda setup, codes, name="": {c: {"net15": 0.3, "ib": 0.25} for c in codes})
    (tmp_path / "h.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")  # the corner's header: the decks read the line's scales from it
    setup = ngspice.Setup(header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", folder=tmp_path, vdd=0.7)
    return ngspice.Runner(setup, say=lambda s: None)


def test_run_copies_fits_a_long_copys_first_bits_as_its_short_form(monkeypatch, tmp_path):
    # The long copy's bump falls at 20 mV/ns until 32 UI and is flat after: its own fit over bits 34.. reads the
    # flat part; the short form over its first 29 bits (skip 8) reads the slope and the level at its middle, the same
    # as a short copy on the same line does.
    def level_of(tag, t):
        return np.where(t < 32 * UI, 0.36 - 20e6 * t, 0.36 - 20e6 * 32 * UI)

    runner = _copies_on_known_lines(monkeypatch, tmp_path, level_of)
    nbr = lambda n: {"a": measure.prbs7(n, state=0x11), "b": measure.prbs7(n, state=0x5A)}
    states = {(code, bit): {("xt", ".n1"): 0.1} for code in (6, 7) for bit in (0, 1)}
    long_ = blocks.LineCopy("l7", 7, blocks.level_prbs(148), 0.36, nbr(148), 7, 0.36, 6, n_bits=144, skip=34,
                            short_tag="p7")
    short = blocks.LineCopy("p6", 6, blocks.level_prbs(33), 0.36, nbr(33), 6, 0.36, 6)
    fits, _ = blocks.run_copies(runner, "levels", [long_, short], 29, skip=8, states=states)
    assert fits["p7"][:3] == pytest.approx(fits["p6"][:3], rel=1e-9, abs=1e-12)  # the same line, the same form
    assert fits["p7"][1] == pytest.approx(-20e6, rel=0.01)                        # its slope, V/s
    # the level at t_mid of the bit means, each the mean over [60 ps, 185 ps) of its bit (bit_levels)
    assert fits["p7"][0] == pytest.approx(0.36 - 20e6 * (fits["p7"][2] + 60e-12 + UI / 2), abs=0.05e-3)
    assert fits["l7"][1] == pytest.approx(0.0, abs=1e4) and fits["l7"][0] == pytest.approx(0.28, abs=0.05e-3)
    assert fits["p7"][1] < fits["l7"][1]  # the two forms of one copy differ: the short one is not the long one's
    with pytest.raises(ValueError):       # a copy shorter than the short form can't stand for it
        blocks.run_copies(runner, "levels", [blocks.LineCopy("l8", 7, blocks.level_prbs(24), 0.36, nbr(24), 7, 0.36,
                                                              6, n_bits=20, skip=4, short_tag="p8")],
                          29, skip=8, states=states)


def test_copy_amps_names_the_victims_receivers():
    nbr = {"a": measure.prbs7(8, state=0x11), "b": measure.prbs7(8, state=0x5A)}
    data = blocks.LineCopy("p6", 6, blocks.level_prbs(8), 0.36, nbr, 6, 0.36, 5)
    assert blocks.copy_amps(data) == {"xadp6": (5, "ibdp6")}
    clock = blocks.LineCopy("c7", 7, blocks.clock_bits(8), 0.36, nbr, 7, 0.36, 5, clock_fronts=(4, 2, 6))
    assert blocks.copy_amps(clock) == {"xc_0dc7.xamp": (4, "cib_0dc7"), "xc_1dc7.xamp": (2, "cib_1dc7"),
                                       "xc_2dc7.xamp": (6, "cib_2dc7")}
    # the names are the deck's own: every instance and ib net that copy_amps gives is in line_copy's lines
    for c in (data, clock):
        text = "\n".join(blocks.line_copy(c, 2 * UI, 0.7, 0.05))
        for path, (code, ib) in blocks.copy_amps(c).items():
            top = path.split(".")[0]
            assert any(l.split()[0] == top for l in text.splitlines()) and f" {ib} " in text


def _amp_deck(source_line):
    return ["* deck", ".include x", "vvdd vdd 0 {vdd}", "xa d d 0 0 0 0 0 0 chi chi chi chi chi chi ib vref vdd 0 rx_amp",
            source_line, "cw d 0 1f"]


def test_bias_fed_takes_one_current_source_and_refuses_a_capacitor():
    assert blocks.bias_fed(_amp_deck("iref vdd ib 5e-06"), 5e-6) == 1
    for bad in ("ciref vdd ib 5e-06",      # a name starting with c: a 5 uF capacitor, ib open at DC
                "rref vdd ib 5e-06",       # a resistor
                "iref ib vdd 5e-06",       # the current drawn out of ib
                "iref vdd ib 1e-05",       # twice the current
                "iref vdd ib",             # no value
                "* iref vdd ib 5e-06"):    # no source at all
        with pytest.raises(RuntimeError):
            blocks.bias_fed(_amp_deck(bad), 5e-6)
    with pytest.raises(RuntimeError):      # a second element on ib
        blocks.bias_fed(_amp_deck("iref vdd ib 5e-06") + ["cx ib 0 1f"], 5e-6)
    with pytest.raises(RuntimeError):      # no rx_amp to check
        blocks.bias_fed(["* deck", "iref vdd ib 5e-06"], 5e-6)


def test_thresholds_deck_feeds_every_copy_and_keeps_data_and_clock_apart(monkeypatch):
    # The deck is captured by a stand-in runner, which prints data thresholds 300 + k mV and clock ones 320 + 2k mV:
    # thresholds must return them in that order, and every one of its 26 rx_amp copies must have its own 5 uA source.
    monkeypatch.setattr(deck, "includes", lambda setup, with_levels=True, metered=False: '.include "x"')
    decks = []

    class FakeRunner:
        setup = None

        def run(self, name, lines, minutes=10):
            decks.append(lines)
            log = ["v(vmid) = 3.5e-01"] + [f"v(d{k}) = {0.300 + 0.001 * k:.6e}" for k in range(13)]
            log += [f"v(c{k}) = {0.320 + 0.002 * k:.6e}" for k in range(13)]
            return ngspice.Run(name, 0.0, "\n".join(log))

    data, clock, vmid = blocks.thresholds(FakeRunner())
    assert blocks.bias_fed(decks[0], blocks.IREF_HALF) == 26
    assert vmid == pytest.approx(0.35)
    assert np.allclose(data, 0.300 + 0.001 * np.arange(13)) and np.allclose(clock, 0.320 + 0.002 * np.arange(13))
