"""Known-answer tests of blocks/rx_databuf/rx_databuf_tb_delay.py (bench block_rx_databuf's post): square waves with
set crossings stand for the deck's nodes, so that every delay, difference and current has a known value."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "rx_databuf"))
import rx_databuf_tb_delay as db  # noqa: E402

PS = 1e-12
RAMP = 16 * PS  # 0 to 1 in 16 ps: 10-90 % in 12.8 ps
T_END = 4.5e-9


def square(t, rises, falls, start=0.0):
    """A 0/1 wave crossing 0.5 upwards at `rises` and downwards at `falls` (linear ramps of RAMP)."""
    times, values = [0.0], [start]
    for tc, up in sorted([(r, 1.0) for r in rises] + [(f, 0.0) for f in falls]):
        times += [tc - RAMP / 2, tc + RAMP / 2]
        values += [1.0 - up, up]
    return np.interp(t, times, values)


def waves(ck=(30, 34), ckb=(32, 35), d=(27, 29), res_c=(8, 9), res_d=(7, 7.5), i_clk=100e-6, i_data=20e-6):
    """ck: cin rise to ck rise, cin fall to ck fall; ckb: cin rise to ckb fall, cin fall to ckb rise; d: dr rise to
    d rise, dr fall to d fall; res_c: cin rise after cao's fall, cin fall after cao's rise (res_d the same for dr)."""
    t = np.arange(0, T_END, 0.1 * PS)
    cr = 150 * PS + 250 * PS * np.arange(18)
    cf = cr + 125 * PS
    dr_r = 280 * PS + 500 * PS * np.arange(9)
    dr_f = dr_r + 250 * PS
    w = {"time": t,
         "v(cin)": square(t, cr, cf), "v(cao)": square(t, cf - res_c[1] * PS, cr - res_c[0] * PS, 1.0),
         "v(ck)": square(t, cr + ck[0] * PS, cf + ck[1] * PS), "v(ckb)": square(t, cf + ckb[1] * PS, cr + ckb[0] * PS, 1.0),
         "v(dr)": square(t, dr_r, dr_f), "v(dao)": square(t, dr_f - res_d[1] * PS, dr_r - res_d[0] * PS, 1.0),
         "v(d)": square(t, dr_r + d[0] * PS, dr_f + d[1] * PS),
         "i(vbuf)": np.full_like(t, -i_clk), "i(vdbuf)": np.full_like(t, -i_data)}
    return w


def test_known_delays_and_differences():
    out = db.delay_figures(waves(), 1.0, *db.WINDOW)
    assert out["ck_rise_ps"] == pytest.approx(30, abs=0.05) and out["ck_fall_ps"] == pytest.approx(34, abs=0.05)
    assert out["ckb_fall_ps"] == pytest.approx(32, abs=0.05) and out["ckb_rise_ps"] == pytest.approx(35, abs=0.05)
    assert out["d_rise_ps"] == pytest.approx(27, abs=0.05) and out["d_fall_ps"] == pytest.approx(29, abs=0.05)
    assert out["mismatch_rise_ps"] == pytest.approx(3, abs=0.05)
    assert out["mismatch_fall_ps"] == pytest.approx(5, abs=0.05)
    assert out["mismatch_ps"] == pytest.approx(4, abs=0.05)
    assert out["mismatch_ckb_ps"] == pytest.approx(33.5 - 28, abs=0.05)
    assert out["restore_clock_ps"] == pytest.approx(8.5, abs=0.05)
    assert out["restore_data_ps"] == pytest.approx(7.25, abs=0.05)
    assert out["path_mismatch_ps"] == pytest.approx((8 + 30 + 9 + 34) / 2 - (7 + 27 + 7.5 + 29) / 2, abs=0.05)
    assert out["d_edge_rise_ps"] == pytest.approx(12.8, abs=0.05) and out["d_edge_fall_ps"] == pytest.approx(12.8, abs=0.05)
    assert out["i_clkbuf_ua"] == pytest.approx(100, rel=1e-3) and out["i_databuf_ua"] == pytest.approx(20, rel=1e-3)


def test_a_late_data_buffer_gives_negative_differences_and_edges_are_not_swapped():
    # the data slower than the clock, and its falling edge the faster of its two (the reverse of the first case)
    out = db.delay_figures(waves(d=(36, 31), res_d=(9.5, 8), i_clk=30e-6, i_data=70e-6), 1.0, *db.WINDOW)
    assert out["d_rise_ps"] == pytest.approx(36, abs=0.05) and out["d_fall_ps"] == pytest.approx(31, abs=0.05)
    assert out["mismatch_rise_ps"] == pytest.approx(-6, abs=0.05)
    assert out["mismatch_fall_ps"] == pytest.approx(3, abs=0.05)
    assert out["mismatch_ps"] == pytest.approx(32 - 33.5, abs=0.05)
    assert out["restore_data_ps"] == pytest.approx(8.75, abs=0.05)
    assert out["path_mismatch_ps"] == pytest.approx(40.5 - (9.5 + 36 + 8 + 31) / 2, abs=0.05)
    assert out["i_clkbuf_ua"] == pytest.approx(30, rel=1e-3) and out["i_databuf_ua"] == pytest.approx(70, rel=1e-3)


def test_missing_or_garbled_input_fails(monkeypatch):
    w = waves()
    del w["v(dao)"]
    with pytest.raises(ValueError):
        db.delay_figures(w, 1.0, *db.WINDOW)
    w = waves()
    w["v(d)"] = np.where(w["time"] > 3e-9, w["v(d)"][np.searchsorted(w["time"], 3e-9)], w["v(d)"])  # d stops
    with pytest.raises(ValueError):
        db.delay_figures(w, 1.0, *db.WINDOW)
    w = waves()
    with pytest.raises(ValueError):  # the waveforms end before the window does
        db.delay_figures({k: v[w["time"] < 4e-9] for k, v in w.items()}, 1.0, *db.WINDOW)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):  # not run as a post: no SIGNOFF_DIR
        db.main()
