#!/usr/bin/env python3
"""Bench `lane`: the whole transistor lane at the corner that signoff gives.

Reads $SIGNOFF_HEADER (models, temperature, vdd, res_scale, cap_scale, wire_scale) and $SIGNOFF_NETLIST (the eleven
leaves as netlisted from xschem), works in $SIGNOFF_DIR, and prints its figures as "name = number":
  bits_checked, bit_errors        the 383 checked bits (255 PRBS7, 64 ones, 64 zeros) against rxd0..3
  rx_swing_mv                     peak-to-peak at the receiver bump over the checked bits
  eye_width_ui                    at the flop input (rx_restore's output), at the flops' decision threshold vdd/2
  energy_pj_per_bit               (E(vddd) + E(vddc)/8) per checked bit
  full_swing_pj_per_bit           a full-swing inverter on the same channel: the line's capacitance times vdd^2
                                  at the pattern's rising-transition density
and further figures: the latency, the codes used, the energy split, the sweep results.
Exits non-zero when a simulation fails or the latency can't be found.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing import lane, measure, waves  # noqa: E402


def say(name, value):
    print(f"{name} = {value:.6g}")


def codes_at_corner(setup):
    """Block-level sweeps at this corner (the training logic is not built yet)."""
    drc, thresholds, vmid = lane.rx_code_sweep(setup)
    threshold = thresholds[drc]
    dtc, levels = lane.tx_code_sweep(setup, drc, threshold, "prbs", "data")
    ctc, clevels = lane.tx_code_sweep(setup, drc, threshold, "clock", "clock")
    say("sweep_vmid_mv", vmid * 1e3)
    say("sweep_rx_threshold_mv", threshold * 1e3)
    say("sweep_rx_lsb_max_mv", np.max(np.abs(np.diff(thresholds))) * 1e3)
    say("sweep_tx_level_mv", levels[dtc] * 1e3)
    say("sweep_tx_range_lo_mv", (levels.min() - vmid) * 1e3)
    say("sweep_tx_range_hi_mv", (levels.max() - vmid) * 1e3)
    say("sweep_clock_level_mv", clevels[ctc] * 1e3)
    # The clock's receiver is the same rx_amp on the same supply level, so its sweep gives the same code.
    return dict(dtc=dtc, ctc=ctc, drc=drc, crc=drc)


def main():
    setup = lane.Setup.from_environment()
    codes = codes_at_corner(setup)
    for key, value in codes.items():
        say(f"code_{key}", value)
    taps = lane.string_levels(setup)
    deck, info = lane.lane_deck(setup, codes, taps)
    lane.run_ngspice(deck, setup.folder / "lane.sp", minutes=55)
    data = waves.read_wrdata(setup.folder / "lane.dat", info["probes"])
    result = lane.measure_lane(data, info, setup.vdd, lane.line_capacitance(setup))
    for name, value in result.items():
        say(name, value)
    measure.plot_eye(data["time"], data["v(xdut.xrx.d)"], lane.UI, result["t_eye_from_ns"] * 1e-9, result["t_eye_to_ns"] * 1e-9,
                     setup.vdd / 2, setup.folder / "eye.png", f"flop input, corner {setup.corner} (transistors)")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
