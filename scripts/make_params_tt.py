#!/usr/bin/env python3
"""Generator of tests/cases/params_tt.json, a test input of the model and of bench logic: block figures at tt typed in
from the first lane's figures and assumed shapes (not a simulation), as its note says. Run from the project's root:
    python3 scripts/make_params_tt.py
"""
import json, math, sys
import numpy as np
from pathlib import Path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from halswing.model import Params

vdd = 0.70
vmid = 0.350
dth_mv = [-32.0, -25.8, -19.9, -13.0, -8.2, -2.9, 0.9, 3.6, 7.6, 11.4, 17.0, 22.0, 27.4]
# levels - vmid (mV): code 0 -172, 5/6/7 311/344/377 mV absolute, 12 +180; the rest interpolated linearly
known = {0: -172.0, 5: 311 - 350.0, 6: 344 - 350.0, 7: 377 - 350.0, 12: 180.0}
codes = sorted(known)
lv = np.interp(np.arange(13), codes, [known[c] for c in codes])
dt = 1.0
t = np.arange(0, 2000.0, dt)
def smooth_step(t, t50, t1090):
    s = t1090 / 2.563  # erf-like: 10-90 % of a Gaussian-integrated step is 2.563 sigma
    from scipy.special import ndtr
    return ndtr((t - t50) / s)
swing = 0.110
t50 = 55.0
g = 0.62 * smooth_step(t, t50, 35.0) + 0.38 * np.where(t > t50 - 20, 1 - np.exp(-np.clip(t - (t50 - 20), 0, None) / 200.0), 0)
rise = swing * g
fall = -swing * g
k = 0.079 * swing  # 60 fF of 760 fF
xr = k * smooth_step(t, t50 - 5, 30.0)
xf = -xr
p = Params(
    note=("Made by scripts/make_params_tt.py from figures typed in from the first lane's tt figures, not a simulation: thresholds are vdd/2 plus the tt "
          "thresholds per code of the receiver front end's block bench (notes of the receiver front end); levels: "
          "code 0 at -172 mV and code 12 at +180 mV from vmid (a scratch run on the channel), codes 5, 6, 7 at 311, "
          "344, 377 mV (settled levels, scratch, 320 bits), the other codes interpolated linearly; the clock line's "
          "levels and the clock receiver's thresholds are taken equal to the data's. Edge responses: a smooth step "
          "of the lane's 110 mV swing (bench lane, tt) with its 50 % point 55 ps after the driver's input edge and "
          "a 35 ps 10-90 % edge, 38 % of it settling with 200 ps (so that the eye at the bump is about 43 mV tall, as a scratch run of the settled levels read); crosstalk: 7.9 % of the swing per neighbour (60 fF "
          "of 760 fF), a 30 ps step; both assumed shapes. Delays: front end 41.2 ps (bump to restore output, tt) "
          "plus 19.3 ps of matched buffer, clock path 60.5 ps (rxcpad to ck, tt); flop: setup 0.9 ps, hold 12.2 ps "
          "(worse edge direction), flip at +5.2 ps (clock and flop benches, tt). Noise 1.0 mV rms and jitter 1.0 ps "
          "rms are assumed placeholders. Level time constant 10 ns (a scratch run at ss)."),
    corner="tt", vdd_v=vdd, ui_ps=125.0, vmid_v=vmid,
    rx_threshold_v=[round(vdd / 2 + d * 1e-3, 5) for d in dth_mv],
    rx_clock_threshold_v=[round(vdd / 2 + d * 1e-3, 5) for d in dth_mv],
    tx_level_v=[round(vmid + x * 1e-3, 5) for x in lv],
    tx_clock_level_v=[round(vmid + x * 1e-3, 5) for x in lv],
    level_tau_ns=10.0, edge_dt_ps=dt,
    edge_rise_v=[round(x, 6) for x in rise], edge_fall_v=[round(x, 6) for x in fall],
    xtalk_a_rise_v=[round(x, 6) for x in xr], xtalk_a_fall_v=[round(x, 6) for x in xf],
    xtalk_b_rise_v=[round(x, 6) for x in xr], xtalk_b_fall_v=[round(x, 6) for x in xf],
    fe_delay_rise_ps=60.5, fe_delay_fall_ps=60.5, fe_shift_rise_ps_per_mv=0.0, fe_shift_fall_ps_per_mv=0.0,
    clk_delay_rise_ps=60.5, clk_delay_fall_ps=60.5, flop_setup_ps=0.9, flop_hold_ps=12.2, flop_flip_ps=5.2,
    rx_noise_mv_rms=1.0, clock_jitter_ps_rms=1.0, mismatch_sigma_mv_1fin=15.0,
    rx_fins_n_main=7, rx_fins_p_main=10, rx_fins_n_legs=[4, 3, 3, 2, 2, 1], rx_fins_p_legs=[1, 2, 2, 3, 3, 4],
    tx_fins_n_pad=[27, 10, 8, 6, 5, 4, 3], tx_fins_p_pad=[34, 4, 5, 7, 8, 11, 14])
p.check()
p.to_json(ROOT / "tests" / "cases" / "params_tt.json")
