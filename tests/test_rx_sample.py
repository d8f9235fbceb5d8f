"""Known-answer tests of the measurements of blocks/rx_saff/rx_saff_tb_sample.py (benches block_rx_saff and block_rx_clkbuf's
post), on synthetic signals whose answers are set by construction; no simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "rx_saff"))

import rx_saff_tb_sample as rs  # noqa: E402

PS = 1e-12


def ramps(knots, t_end, dt=0.1 * PS):
    """A piecewise-linear wave through (time, value) knots, sampled every dt up to t_end."""
    kt, kv = zip(*knots)
    t = np.arange(0.0, t_end, dt)
    return t, np.interp(t, kt, kv)


def clock(rise_at, fall_at, tr, tf, t_end, high=1.0, start=0.0):
    """Clock with linear edges: rising ramps of tr starting at rise_at, falling ramps of tf from fall_at."""
    knots = [(0.0, start)]
    for a, b in sorted([(x, 1) for x in rise_at] + [(x, 0) for x in fall_at]):
        knots += [(a, high * (1 - b)), (a + (tr if b else tf), high * b)]
    knots.append((t_end, knots[-1][1]))
    return ramps(knots, t_end)


# ---------------------------------------------------------------------------------------------- edges


def test_directed_splits_rising_and_falling():
    t, v = clock([100 * PS, 350 * PS], [225 * PS, 475 * PS], 10 * PS, 10 * PS, 600 * PS)
    up, down = rs.directed(t, v, 0.5, 0, 590 * PS)
    assert np.allclose(up, [105 * PS, 355 * PS], atol=0.05 * PS)
    assert np.allclose(down, [230 * PS, 480 * PS], atol=0.05 * PS)
    down2, up2 = rs.directed(t, 1 - v, 0.5, 0, 590 * PS)  # the complement swaps them
    assert np.allclose(up2, up, atol=0.05 * PS) and np.allclose(down2, down, atol=0.05 * PS)


def test_directed_bad_window_fails():
    t, v = clock([100 * PS], [225 * PS], 10 * PS, 10 * PS, 300 * PS)
    with pytest.raises(ValueError):
        rs.directed(t, v, 0.5, 200 * PS, 100 * PS)
    with pytest.raises(ValueError):
        rs.directed(t, v, 0.5, 0, 400 * PS)


@pytest.mark.parametrize("tr, tf", [(12.5 * PS, 25 * PS), (25 * PS, 12.5 * PS)])
def test_transition_times_known_ramps(tr, tf):
    # a full-swing linear ramp of T takes 0.8 T from 10 % to 90 %
    t, v = clock([100 * PS, 350 * PS], [225 * PS, 475 * PS], tr, tf, 600 * PS)
    rise, fall = rs.transition_times(t, v, 0.1, 0.9, 0, 590 * PS)
    assert len(rise) == 2 and len(fall) == 2
    assert np.allclose(rise, 0.8 * tr, atol=0.05 * PS)
    assert np.allclose(fall, 0.8 * tf, atol=0.05 * PS)


def test_transition_times_bad_input_fails():
    t = np.arange(0, 100 * PS, PS)
    with pytest.raises(ValueError):
        rs.transition_times(t, np.full_like(t, 0.5), 0.1, 0.9, 0, 90 * PS)  # no edge
    t, v = clock([20 * PS], [60 * PS], 5 * PS, 5 * PS, 100 * PS)
    with pytest.raises(ValueError):
        rs.transition_times(t, v, 0.9, 0.1, 0, 90 * PS)  # levels swapped


def test_margins_known_answer_both_orders():
    edges = [100 * PS, 225 * PS, 350 * PS]
    data = [40 * PS, 170 * PS, 290 * PS, 420 * PS]
    # before: 60, 55, 60 -> 55; after: 70, 65, 70 -> 65
    s, h = rs.margins(edges, data)
    assert s == pytest.approx(55 * PS) and h == pytest.approx(65 * PS)
    s2, h2 = rs.margins(edges[::-1], data[::-1])
    assert (s2, h2) == pytest.approx((s, h))
    # a late data crossing (setup side tight) against an early one (hold side tight)
    s3, h3 = rs.margins([100 * PS], [97 * PS, 180 * PS])
    s4, h4 = rs.margins([100 * PS], [20 * PS, 104 * PS])
    assert (s3, h3) == pytest.approx((3 * PS, 80 * PS)) and (s4, h4) == pytest.approx((80 * PS, 4 * PS))


def test_margins_one_sided_fails():
    with pytest.raises(ValueError):
        rs.margins([100 * PS], [150 * PS])
    with pytest.raises(ValueError):
        rs.margins([100 * PS], [])


def test_delay_to_last_edge():
    d = rs.delay_to([100 * PS, 350 * PS], [90 * PS, 130 * PS, 360 * PS, 500 * PS])
    assert np.allclose(d, [30 * PS, 10 * PS, 150 * PS])  # the time before every edge is dropped
    with pytest.raises(ValueError):
        rs.delay_to([100 * PS], [50 * PS])


@pytest.mark.parametrize("offset", [3 * PS, -2 * PS])
def test_skew_pair_sign(offset):
    rise = np.array([100, 350, 600]) * PS
    assert rs.skew_pair(rise, rise + offset) == pytest.approx(offset)
    assert rs.skew_pair(rise + offset, rise) == pytest.approx(-offset)


def test_skew_pair_empty_fails():
    with pytest.raises(ValueError):
        rs.skew_pair(np.array([100 * PS]), np.array([]))


def test_edge_delays_known_and_missing():
    a = np.array([100, 350, 600]) * PS
    assert np.allclose(rs.edge_delays(a, a + 30 * PS, 250 * PS), 30 * PS)
    # the first edge after each, not the nearest: an edge 10 ps before does not count
    b = np.array([90, 140, 340, 390, 590, 640]) * PS
    assert np.allclose(rs.edge_delays(a, b, 250 * PS), 40 * PS)
    with pytest.raises(ValueError):
        rs.edge_delays(a, (a + 30 * PS)[:-1], 250 * PS)  # the last edge has no follower
    with pytest.raises(ValueError):
        rs.edge_delays(a, np.array([130, 880, 890]) * PS, 250 * PS)  # a missing edge: 280 ps to the next
    with pytest.raises(ValueError):
        rs.edge_delays([], a, 250 * PS)


# ---------------------------------------------------------------------------------------------- the aperture


def flop_rows(setup_r, hold_r, flip_r, setup_f, hold_f, flip_f, tcq0=(30 * PS, 34 * PS), step=0.25 * PS):
    """Vernier rows of a model flop: offsets from -30 to +30 ps in each direction; it takes the new bit below the
    flip; its clock-to-q is tcq0 (rise, fall) until the offset passes -setup (new) or from +hold on (old), and
    50 % slower between them."""
    rows = []
    for direction, (s, h, f, tq) in ((1, (setup_r, hold_r, flip_r, tcq0[0])), (-1, (setup_f, hold_f, flip_f, tcq0[1]))):
        for off in np.arange(-30 * PS, 30 * PS, step):
            new = off < f
            slow = (new and off > -s + 1e-16) or (not new and off < h - 1e-16)
            rows.append((off, direction, int(new), tq * (1.5 if slow else 1.0)))
    return np.array(rows)


def test_aperture_known_answer():
    rows = flop_rows(-1 * PS, 9 * PS, 4 * PS, 2 * PS, 12 * PS, 6 * PS)
    ap = rs.aperture(rows)
    step = 0.25 * PS
    # setup = -(latest clean new offset): the grid point at or below +1 ps (setup -1 ps means 1 ps after ck)
    assert ap["setup_rise"] == pytest.approx(-1 * PS, abs=step)
    assert ap["setup_fall"] == pytest.approx(2 * PS, abs=step)
    assert ap["hold_rise"] == pytest.approx(9 * PS, abs=step)
    assert ap["hold_fall"] == pytest.approx(12 * PS, abs=step)
    assert ap["flip_rise"] == pytest.approx(4 * PS, abs=step)
    assert ap["flip_fall"] == pytest.approx(6 * PS, abs=step)
    assert ap["tcq_ref_rise"] == pytest.approx(30 * PS) and ap["tcq_ref_fall"] == pytest.approx(34 * PS)
    # the worse direction of each, not the same direction for both
    assert ap["setup"] == pytest.approx(2 * PS, abs=step) and ap["hold"] == pytest.approx(12 * PS, abs=step)
    assert ap["window"] == pytest.approx(14 * PS, abs=2 * step)
    assert ap["flip"] == pytest.approx(5 * PS, abs=step)
    assert ap["inversions_rise"] == 0 and ap["inversions_fall"] == 0


def test_aperture_worst_in_both_orders():
    a = rs.aperture(flop_rows(3 * PS, 5 * PS, 4 * PS, 1 * PS, 11 * PS, 6 * PS))
    b = rs.aperture(flop_rows(1 * PS, 11 * PS, 6 * PS, 3 * PS, 5 * PS, 4 * PS))
    assert a["setup"] == pytest.approx(3 * PS, abs=0.25 * PS) and a["hold"] == pytest.approx(11 * PS, abs=0.25 * PS)
    assert (b["setup"], b["hold"]) == pytest.approx((a["setup"], a["hold"]))
    assert b["setup_rise"] == pytest.approx(a["setup_fall"]) and b["hold_fall"] == pytest.approx(a["hold_rise"])
    rows = flop_rows(3 * PS, 5 * PS, 4 * PS, 1 * PS, 11 * PS, 6 * PS)
    c = rs.aperture(rows[::-1])  # the rows' order does not matter
    assert {k: c[k] for k in ("setup", "hold", "flip")} == pytest.approx({k: a[k] for k in ("setup", "hold", "flip")})


def test_aperture_counts_inversions():
    rows = flop_rows(0, 10 * PS, 5 * PS, 0, 10 * PS, 5 * PS)
    k = np.argmin(np.abs(rows[:, 0] - 7 * PS) + 10 * (rows[:, 1] != 1))
    rows[k, 2] = 1  # a new capture 2 ps past the flip, in the rising direction
    ap = rs.aperture(rows)
    rise = rows[rows[:, 1] == 1]
    old_before = int(np.sum((rise[:, 2] == 0) & (rise[:, 0] < rows[k, 0])))  # the old captures it passes
    assert 6 <= old_before <= 9
    assert ap["inversions_rise"] == 1 + old_before and ap["inversions_fall"] == 0
    first_old = rise[rise[:, 2] == 0, 0].min()
    assert ap["flip_rise"] == pytest.approx(0.5 * (rows[k, 0] + first_old))  # midway from ~7 ps to the first old


def test_aperture_missing_or_garbled_fails():
    rows = flop_rows(0, 10 * PS, 5 * PS, 0, 10 * PS, 5 * PS)
    with pytest.raises(ValueError):
        rs.aperture(rows[rows[:, 0] < 4 * PS])  # the sweep never reaches the old bit
    with pytest.raises(ValueError):
        rs.aperture(rows[rows[:, 1] == 1])  # one direction missing
    with pytest.raises(ValueError):
        rs.aperture(rows[rows[:, 0] > -15 * PS])  # nothing far enough ahead for the clean clock-to-q
    with pytest.raises(ValueError):
        rs.aperture(np.zeros((0, 4)))
    with pytest.raises(ValueError):
        rs.aperture(rows[:, :3])


def test_vernier_rows_known_flop():
    """A square-wave clock and one data edge a cycle at known offsets (rising and falling in turn); q follows a
    model flop that takes the new bit when the data edge leads the clock by more than -5 ps (i.e. up to 5 ps
    after it), 30 ps after the edge."""
    period, vdd = 250 * PS, 1.0
    n = 12
    ck_r = 100 * PS + period * np.arange(n)
    offsets = np.linspace(-20 * PS, 20 * PS, n)
    t_end = ck_r[-1] + 2 * period
    t, ck = clock(ck_r - 5 * PS, ck_r + 120 * PS, 10 * PS, 10 * PS, t_end)  # crossings at ck_r
    d_edges = ck_r + offsets
    t_d, d = clock(d_edges[0::2] - 5 * PS, d_edges[1::2] - 5 * PS, 10 * PS, 10 * PS, t_end)
    assert np.allclose(t_d, t)
    # q: the bit the flop holds after each clock edge (new if the data edge came before ck + 5 ps)
    level, q_edges_r, q_edges_f = 0, [], []
    for j, tc in enumerate(ck_r):
        new = 1 - j % 2  # d rises at even j
        old = 1 - new
        took = new if offsets[j] < 5 * PS else old
        if took != level:
            (q_edges_r if took else q_edges_f).append(tc + 30 * PS - 5 * PS)
            level = took
    _, q = clock(q_edges_r, q_edges_f, 10 * PS, 10 * PS, t_end)
    rows = rs.vernier_rows(t, ck, d, q, vdd, 0, t[-1], near=60 * PS, period=period)
    assert len(rows) == n
    assert np.allclose(rows[:, 0], offsets, atol=0.05 * PS)
    assert np.all(rows[:, 1] == np.where(np.arange(n) % 2 == 0, 1, -1))
    assert np.all(rows[:, 2] == (offsets < 5 * PS))
    moved = np.isfinite(rows[:, 3])
    assert np.allclose(rows[moved, 3], 30 * PS, atol=0.05 * PS)
    # where q kept its value (the capture after the flip repeats the bit) it has no clock-to-q
    assert np.sum(~moved) == 1


# ---------------------------------------------------------------------------------------------- the clock buffer


def clock_waves(ck_rise=30 * PS, ck_fall=34 * PS, ckb_fall=32 * PS, ckb_rise=35 * PS, d_delay=25 * PS, ramp=20 * PS):
    """cin a 4 GHz square wave (crossings at 100 + 250 k and 225 + 250 k ps); ck, ckb, dr, d delayed copies, every
    edge a linear ramp of `ramp`; i(vbuf) -100 uA (100 uA drawn)."""
    period, t_end = 250 * PS, 4.6e-9
    n = int(t_end / period)
    r = 100 * PS + period * np.arange(n)
    f = r + period / 2
    h = ramp / 2
    t, cin = clock(r - h, f - h, ramp, ramp, t_end)
    _, ck = clock(r + ck_rise - h, f + ck_fall - h, ramp, ramp, t_end)
    _, ckb = clock(f + ckb_rise - h, r + ckb_fall - h, ramp, ramp, t_end, start=1.0)
    dr_r = 150 * PS + 2 * period * np.arange(n // 2)
    dr_f = dr_r + period
    _, dr = clock(dr_r - h, dr_f - h, ramp, ramp, t_end)
    _, d = clock(dr_r + d_delay - h, dr_f + d_delay - h, ramp, ramp, t_end)
    return {"time": t, "v(cin)": cin, "v(ck)": ck, "v(ckb)": ckb, "v(dr)": dr, "v(d)": d,
            "i(vbuf)": np.full_like(t, -100e-6)}


def test_clock_figures_known_answer():
    w = clock_waves()
    out = rs.clock_figures(w, 1.0, *rs.CLOCK_WINDOW)
    assert out["ck_delay_rise_ps"] == pytest.approx(30, abs=0.05)
    assert out["ck_delay_fall_ps"] == pytest.approx(34, abs=0.05)
    assert out["ckb_delay_fall_ps"] == pytest.approx(32, abs=0.05)
    assert out["ckb_delay_rise_ps"] == pytest.approx(35, abs=0.05)
    assert out["skew_rise_ps"] == pytest.approx(2, abs=0.05)  # ckb falls 2 ps after ck rises
    assert out["skew_fall_ps"] == pytest.approx(1, abs=0.05)  # ckb rises 1 ps after ck falls
    assert out["skew_ps"] == pytest.approx(2, abs=0.05)
    for n in ("cin", "ck", "ckb", "d"):
        assert out[f"{n}_rise_ps"] == pytest.approx(16, abs=0.05) and out[f"{n}_fall_ps"] == pytest.approx(16, abs=0.05)
    assert out["cin_duty_pct"] == pytest.approx(50, abs=0.05)
    assert out["ck_duty_pct"] == pytest.approx(100 * (125 + 4) / 250, abs=0.05)
    assert out["ckb_after_ck_ps"] == pytest.approx(125 + 35 - 30, abs=0.05)
    assert out["d_delay_rise_ps"] == pytest.approx(25, abs=0.05) and out["d_delay_fall_ps"] == pytest.approx(25, abs=0.05)
    assert out["track_ps"] == pytest.approx(32 - 25, abs=0.05)
    assert out["i_clkbuf_ua"] == pytest.approx(100, rel=1e-6)
    assert out["periods"] >= 11


def test_clock_figures_sign_and_worst_in_both_orders():
    a = rs.clock_figures(clock_waves(ckb_fall=27 * PS, ckb_rise=38 * PS), 1.0, *rs.CLOCK_WINDOW)
    assert a["skew_rise_ps"] == pytest.approx(-3, abs=0.05) and a["skew_fall_ps"] == pytest.approx(4, abs=0.05)
    assert a["skew_ps"] == pytest.approx(4, abs=0.05)
    b = rs.clock_figures(clock_waves(ckb_fall=34 * PS, ckb_rise=31 * PS), 1.0, *rs.CLOCK_WINDOW)
    assert b["skew_rise_ps"] == pytest.approx(4, abs=0.05) and b["skew_fall_ps"] == pytest.approx(-3, abs=0.05)
    assert b["skew_ps"] == pytest.approx(4, abs=0.05)
    # slow rising edges on ck alone show on ck's rise, not its fall
    w = clock_waves()
    c = rs.clock_figures(w, 1.0, *rs.CLOCK_WINDOW)
    w2 = clock_waves(ramp=40 * PS)
    w2["v(ckb)"] = w["v(ckb)"]
    c2 = rs.clock_figures(w2, 1.0, *rs.CLOCK_WINDOW)
    assert c2["ck_rise_ps"] == pytest.approx(32, abs=0.05) and c2["ckb_rise_ps"] == pytest.approx(c["ckb_rise_ps"])


def test_clock_figures_missing_edge_fails():
    w = clock_waves()
    t = w["time"]
    w["v(ck)"] = np.where((t > 2.0e-9) & (t < 2.3e-9), 0.0, w["v(ck)"])  # one ck pulse missing
    with pytest.raises(ValueError):
        rs.clock_figures(w, 1.0, *rs.CLOCK_WINDOW)
    w = clock_waves()
    w["v(ckb)"] = np.zeros_like(w["time"])  # ckb stuck
    with pytest.raises(ValueError):
        rs.clock_figures(w, 1.0, *rs.CLOCK_WINDOW)


def write_wrdata(path, w, names):
    cols = [w["time"]] + [w[n] for n in names]
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [("vbuf#branch" if n == "i(vbuf)" else n) for n in names]) + "\n")
        for row in np.array(cols).T[::10]:
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def test_clock_post_reads_the_deck_output(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / rs.CLOCK_DAT, clock_waves(), rs.CLOCK_PROBES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    rs.main(["clock-post"])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["ck_delay_rise_ps"]) == pytest.approx(30, abs=0.1)


def test_clock_post_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    with pytest.raises(SystemExit):
        rs.main(["clock-post"])  # no file
    write_wrdata(tmp_path / rs.CLOCK_DAT, clock_waves(), [n for n in rs.CLOCK_PROBES if n != "v(ckb)"])
    with pytest.raises(SystemExit):
        rs.main(["clock-post"])  # a column missing
    text = (tmp_path / rs.CLOCK_DAT).read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / rs.CLOCK_DAT).write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit):
        rs.main(["clock-post"])  # a garbled field
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        rs.main(["clock-post"])


# ---------------------------------------------------------------------------------------------- the benches' loads


def level_caps(path, subckt):
    """{capacitor name: fF} of the {C*cap_scale*wire_scale} capacitors inside .subckt `subckt` of a level file."""
    import re
    text = (ROOT / path).read_text()
    m = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S)
    assert m, f"no subckt {subckt} in {path}"
    return {c.lower(): float(v) for c, v in re.findall(r"^(c\w+) \S+ vss(?:_[tr])? \{([\d.]+)f\*cap_scale\*wire_scale\}", m.group(0), re.M)}


def test_wire_loads_are_the_levels():
    """The benches load their leaves with the levels' wires: rx_saff_tb_sample.WIRES and rx_clkbuf_tb_clock.sp's capacitors against
    spice/rx_clock.sp, spice/rx_slice.sp and spice/halswing_slice.sp, and no replica capacitor on d where rx_slice has none (rx_databuf carries its load replica)."""
    import re
    clock = level_caps("spice/rx_clock.sp", "rx_clock")
    slice_ = level_caps("spice/rx_slice.sp", "rx_slice")
    # the group's clock spine (rx_spine's ladder in halswing_slice.sp), which these benches lump at its root: each
    # net's capacitors at its nine columns' nodes, summed
    spine = level_caps("spice/halswing_slice.sp", "rx_spine")
    whole = {n: sum(v for c, v in spine.items() if re.fullmatch(rf"cw{n}_\d", c)) for n in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb")}
    assert all(len([c for c in spine if re.fullmatch(rf"cw{n}_\d", c)]) == 9 for n in whole)
    assert len(set(round(v, 6) for v in whole.values())) == 1
    top = {"cwck": whole["ck"]}
    want = {"cao": clock["cwao"], "cin": clock["cwci"], "spine": top["cwck"], "ao": slice_["cwao"],
            "dr": slice_["cwdr"], "d": slice_["cwd"], "q": slice_["cwqa"],
            "rxd": slice_["cwr0"]}
    assert rs.WIRES == pytest.approx(want)
    assert "cload_d" not in slice_ and "cload_db" not in slice_
    deck = {c.lower(): float(v) for c, v in re.findall(r"^(c\w+) \S+ vss(?:_[tr])? \{([\d.]+)f\*cap_scale\*wire_scale\}",
                                                       (ROOT / "blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp").read_text(), re.M)}
    assert deck["cwcao"] == pytest.approx(clock["cwao"]) and deck["cwcin"] == pytest.approx(clock["cwci"])
    for n in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb"):
        assert deck[f"cw{n}"] == pytest.approx(top["cwck"])
    for mine, theirs in (("cwdao", "cwao"), ("cwdr", "cwdr"), ("cwd", "cwd"), ("cwqa", "cwqa"),
                         ("cwqb", "cwqb"), ("cwr0", "cwr0"), ("cwr3", "cwr3")):
        assert deck[mine] == pytest.approx(slice_[theirs])
    assert "cload_d" not in deck and "cload_db" not in deck
