"""Bench block_rx_databuf's post: the data's matched buffer against the clock's buffer (transistors).

    python3 blocks/rx_databuf/rx_databuf_tb_delay.py    run by signoff sim as block_rx_databuf's post: reads
                                                          rx_databuf.dat (in $SIGNOFF_DIR), written by
                                                          blocks/rx_databuf/rx_databuf_tb_delay.sp, and prints
                                                          the figures as name = number

Every delay is between crossings of vdd/2 (the next crossing of the later node after each crossing of the earlier,
within a clock period), a mean over the window's edges (ps):
  ck_rise_ps, ck_fall_ps      the clock buffer: cin rising to ck rising / cin falling to ck falling
  ckb_rise_ps, ckb_fall_ps    cin falling to ckb rising / cin rising to ckb falling
  d_rise_ps, d_fall_ps        the data buffer: dr rising to d rising / dr falling to d falling
  mismatch_rise_ps            ck_rise_ps - d_rise_ps (> 0: the data's rising edge leads the clock's)
  mismatch_fall_ps            ck_fall_ps - d_fall_ps
  mismatch_ps                 the mean of ck's two delays less the mean of d's (block_rx_clkbuf's track_ps)
  mismatch_ckb_ps             the mean of ckb's two delays less the mean of d's
  restore_clock_ps            the clock's restore, cao to cin, mean of both edges (it inverts)
  restore_data_ps             the data's restore, dao to dr, the same way
  path_mismatch_ps            (cao to ck) less (dao to d), each the mean of both edges: the two whole paths from
                              the restores' inputs, which the same kit inverter and wire drive
  d_edge_rise_ps, d_edge_fall_ps  d's 10-90 % rise and fall times, the worst in the window
  i_databuf_ua, i_clkbuf_ua   the mean supply current of the data's buffer (vdbuf) and of the clock's (vbuf) over
                              whole clock periods from the window's first ck rising edge
Raises (and the bench fails) on a missing column, a missing edge or an empty window.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "rx_saff"))
import rx_saff_tb_sample as rs  # noqa: E402  (directed, edge_delays, transition_times: tests/test_rx_sample.py)
from halswing.sim import waves  # noqa: E402

DAT = "rx_databuf.dat"
PROBES = ["v(cao)", "v(cin)", "v(ck)", "v(ckb)", "v(dao)", "v(dr)", "v(d)", "i(vbuf)", "i(vdbuf)"]
WINDOW = (1.4e-9, 4.4e-9)  # the deck's last 3 ns: 12 clock periods after 1.4 ns of start
CK = rs.CK  # 250 ps
DATA_PERIOD = 2 * CK  # the data pattern: two bits high, two low at 8 Gb/s


def _pair(t, a, b, level, t0, t1, lead, invert=False):
    """Mean delays (rising, falling of a) from a's crossings in [t0, t1 - lead] to b's next crossing of the matching
    direction (the opposite one when invert), in s."""
    ar, af = rs.directed(t, a, level, t0, t1 - lead)
    br, bf = rs.directed(t, b, level, t0, t1)
    if invert:
        br, bf = bf, br
    return float(np.mean(rs.edge_delays(ar, br, CK))), float(np.mean(rs.edge_delays(af, bf, CK)))


def delay_figures(w, vdd, t0, t1):
    """The figures (dict, ps and uA) of the module docstring from the waveforms w (time and PROBES) over [t0, t1]."""
    missing = [p for p in ["time"] + PROBES if p not in w]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    t = w["time"]
    if t0 >= t1 or t[0] > t0 or t[-1] < t1:
        raise ValueError("the waveforms do not cover the window")
    h = vdd / 2
    ps = 1e12
    ck_r, ck_f = _pair(t, w["v(cin)"], w["v(ck)"], h, t0, t1, CK)
    ckb_f, ckb_r = _pair(t, w["v(cin)"], w["v(ckb)"], h, t0, t1, CK, invert=True)  # cin rise -> ckb fall
    d_r, d_f = _pair(t, w["v(dr)"], w["v(d)"], h, t0, t1, DATA_PERIOD)
    rc = _pair(t, w["v(cao)"], w["v(cin)"], h, t0, t1, CK, invert=True)
    rd = _pair(t, w["v(dao)"], w["v(dr)"], h, t0, t1, DATA_PERIOD, invert=True)
    pc = _pair(t, w["v(cao)"], w["v(ck)"], h, t0, t1, CK, invert=True)
    pd = _pair(t, w["v(dao)"], w["v(d)"], h, t0, t1, DATA_PERIOD, invert=True)
    out = {"ck_rise_ps": ps * ck_r, "ck_fall_ps": ps * ck_f, "ckb_rise_ps": ps * ckb_r, "ckb_fall_ps": ps * ckb_f,
           "d_rise_ps": ps * d_r, "d_fall_ps": ps * d_f}
    out["mismatch_rise_ps"] = ps * (ck_r - d_r)
    out["mismatch_fall_ps"] = ps * (ck_f - d_f)
    out["mismatch_ps"] = ps * ((ck_r + ck_f) / 2 - (d_r + d_f) / 2)
    out["mismatch_ckb_ps"] = ps * ((ckb_r + ckb_f) / 2 - (d_r + d_f) / 2)
    out["restore_clock_ps"] = ps * float(np.mean(rc))
    out["restore_data_ps"] = ps * float(np.mean(rd))
    out["path_mismatch_ps"] = ps * (float(np.mean(pc)) - float(np.mean(pd)))
    r, f = rs.transition_times(t, w["v(d)"], 0.1 * vdd, 0.9 * vdd, t0, t1)
    if len(r) == 0 or len(f) == 0:
        raise ValueError("d lacks a rising or a falling edge in the window")
    out["d_edge_rise_ps"], out["d_edge_fall_ps"] = ps * float(r.max()), ps * float(f.max())
    kr, _ = rs.directed(t, w["v(ck)"], h, t0, t1)
    a = kr[0]
    b = a + CK * math.floor((t1 - a) / CK)
    if b <= a:
        raise ValueError("the window holds no whole clock period")
    sel = (t >= a) & (t <= b)
    for name, col in (("i_databuf_ua", "i(vdbuf)"), ("i_clkbuf_ua", "i(vbuf)")):
        out[name] = 1e6 * float(np.trapezoid(-w[col][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return out


def main():
    work, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not work or not vdd:
        raise SystemExit("rx_databuf_tb_delay: run as block_rx_databuf's post (SIGNOFF_DIR, SIGNOFF_VDD)")
    w = waves.read_wrdata(Path(work) / DAT, PROBES)
    for k, v in delay_figures(w, float(vdd), *WINDOW).items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as e:
        raise SystemExit(f"rx_databuf_tb_delay: {e}")
