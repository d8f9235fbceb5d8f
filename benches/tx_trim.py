#!/usr/bin/env python3
"""Bench `tx_trim`: the transmitter's DC-level trim range, the settled line level at codes 0 and 12 under PRBS7.

One deck a code, on the leaves as netlisted from xschem (transistors) at the corner that signoff gives: tx_driver
(tx_pulse, tx_drive, tx_keeper) with a tx_rstring of its own and the taps' wire loads of spice/tx_slice.sp (the
leaf at the group's value, standing for the group's one string, whose taps' move under the group's nine keepers is
bench block_tx_rstring_shared's; the lane carries that string itself), fed PRBS7
at 8 Gb/s by a kit inverter (INVx4, a PWL with real edges at its input) in place of the mux, on a bump, the 2 mm
channel (build/channel/channel.spice) and a bump, into rx_amp (code 6) with its rx_restore load and the wire loads
of spice/rx_slice.sp. Both neighbours of the channel are driven like the lane's (halswing/lane.py): their own tx_driver
copies (code 6, the middle, as trained lanes sit near it; their DC level reaches the data line through no DC
path), their own PRBS7 phases (the lane's states 0x11 and 0x5A), their own string, bumps at both ends and
a receiver's load each (halswing/deck.py's NEIGHBOUR_RX_C, as in the lane), on their own supply.

The level: the mean far-end voltage (the receiver's input) over one whole PRBS7 period (127 bits). Each run starts
from an operating point with every node of the data line, its bumps and pads held (.ic) at a start level (the
string's vlo for code 0, vhi for code 12: the side the level moves to; the neighbours' lines at vmid) and released
at t = 0. The first SETTLE bits are left for the line to settle (in runs of an earlier, three-period form of this
bench at tt and ss, 16-bit means came within a few mV of the level by bit 64 at both codes); the next 127 give
the level. The drift: the mean over the first DRIFT_BITS bits of the next period minus that over the first
DRIFT_BITS of the measured one (the same bits after the same bits, so equal once settled), per 100 bits. Beyond
MAX_DRIFT a second run starts the line at the first run's level; if that one still moves beyond MAX_DRIFT, the
bench fails. The two codes run at once, each in its own ngspice process.
Printed: dc_down_mv = vdd/2 - level(code 0), dc_up_mv = level(code 12) - vdd/2, each run's start level and
drift, the runs each code took, each code's level, and cpu_s. Exits non-zero when a simulation fails, a table
can't be read or the level still moves.
"""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing import deck as decks  # noqa: E402  (the deck toolkit; deck() below writes this bench's)
from halswing import floorplan, lane, measure, trim  # noqa: E402
from halswing.sim.ngspice import Setup, run_ngspice  # noqa: E402

UI = measure.UI
PERIOD = 127  # PRBS7
LEAD = 4  # UI before the first bit's window
NEIGHBOUR_CODE = 6
RX_CODE = 6
IB = decks.IREF / 2  # into each rx_amp's ib diode (halswing/deck.py's IREF)
MAX_DRIFT = 2e-3  # V per 100 bits
SETTLE = 64  # bits before the measured period
DRIFT_BITS = 32
JOBS = 2  # the two codes' decks side by side (each ngspice run takes a slot of the machine's pool first)
TMAX = 3e-12  # largest time step. Against 2 ps with the neighbours' rx_amp + rx_restore loads, this form (3 ps, the
# neighbours' receiver loads as in the lane, halswing/deck.py's NEIGHBOUR_RX_C) read the levels at codes 0 and 12 0.23 and 0.15 mV
# lower and their drifts within 0.02 mV per 100 bits, with 35 % less CPU (scratch reruns of bench tx_trim's two decks
# at tt, first runs)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def line_ports():
    return {"d": ("txp", "rxp"), "a": ("na_t", "na_r"), "b": ("nb_t", "nb_r")}


def deck(setup, code, nsent, start_level, start_neighbours):
    """The deck of one code: `nsent` bits from LEAD UI on; returns (deck text, time of the first bit's window)."""
    vdd = setup.vdd
    nbits = nsent + 8
    t_first = LEAD * UI
    t_end = t_first + nsent * UI
    bits = measure.prbs7(nbits)
    lines = [f"* tx_trim: transmitter at code {code}, PRBS7 at 8 Gb/s on the channel between driven neighbours",
             decks.includes(setup, True),
             "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vnb vnb 0 {vdd}", "vchi chi 0 {vdd}",
             decks.driven("a", "a", bits, t_first, UI, vdd, "INVx4_ASAP7_75t_R"),
             f"xdrv a txp {decks.code_nets(code)} 0 vhi vmid vlo vdd 0 tx_driver",
             "xstr vhi vmid vlo vdd 0 tx_rstring",
             *[f"cw{n} {n} 0 {floorplan.load('tx_slice', n)}" for n in ("vhi", "vmid", "vlo")],
             "xbt txp 0 hs_bump", "xch txp rxp na_t na_r nb_t nb_r 0 hs_channel", "xbr rxp 0 hs_bump",
             f"cwin rxp 0 {floorplan.load('rx_slice', 'rxpad')}",
             decks.vref_source("vref", "vdd"),
             f"xamp rxp ao {decks.code_nets(RX_CODE)} ib vref vdd 0 rx_amp", f"iib vdd ib {IB:.4g}",
             f"cwao ao 0 {floorplan.load('rx_slice', 'ao')}", "xres ao ro vdd 0 rx_restore",
             f"cwdr ro 0 {floorplan.load('rx_slice', 'dr')}",
             "xnstr nvhi nvmid nvlo vnb 0 tx_rstring",
             *[f"cnw{n} nv{n} 0 {floorplan.load('tx_slice', 'v' + n)}" for n in ("hi", "mid", "lo")]]
    for name, state in lane.NEIGHBOURS[:2]:
        nb = measure.prbs7(nbits, state=state)
        lines += [decks.driven(f"{name}a", f"{name}a", nb, t_first, UI, vdd, "INVx4_ASAP7_75t_R"),
                  f"x{name}drv {name}a {name}_t {decks.code_nets(NEIGHBOUR_CODE)} 0 nvhi nvmid nvlo vnb 0 tx_driver",
                  f"x{name}bt {name}_t 0 hs_bump", f"x{name}br {name}_r 0 hs_bump",
                  f"c{name}win {name}_r 0 {floorplan.load('rx_slice', 'rxpad')}",
                  decks.neighbour_rx_load(f"c{name}rx", f"{name}_r")]
    lines += decks.line_initial_conditions("xch", line_ports(),
                                          {"d": start_level, "a": start_neighbours, "b": start_neighbours})
    lines += [f".tran 1p {t_end:.4e} 0 {TMAX:.3g}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata tx_trim_{code}.dat v(rxp) v(txp)", ".endc", ".end"]
    return "\n".join(lines), t_first


def level_at(setup, code, start, vmid):
    """The settled level (V) at `code`: the first run starts the line at `start`; when its level still moves by more
    than MAX_DRIFT, a second run starts it at the first run's level, and its drift must be within MAX_DRIFT.
    Returns (level, drift per 100 bits, the runs' start levels and drifts)."""
    nsent = SETTLE + PERIOD + DRIFT_BITS
    runs = []
    for attempt in (1, 2):
        text, t_first = deck(setup, code, nsent, start, vmid)
        try:
            run_ngspice(text, setup.folder / f"tx_trim_{code}_run{attempt}.sp", minutes=18)
        except RuntimeError as error:
            # The deck again at the lane's 2 ps (this bench's step before 3 ps) if 3 ps stops on "Timestep too
            # small" (an ASAP7 abort); 3 ps ran at tt, and was not tried at ss and ff before a CI run.
            if "Timestep too small" not in str(error):
                raise
            text = text.replace(f" 0 {TMAX:.3g}\n", f" 0 {decks.TMAX:.3g}\n", 1)
            run_ngspice(text, setup.folder / f"tx_trim_{code}_run{attempt}.sp", minutes=18)
        data = trim.read_table(setup.folder / f"tx_trim_{code}.dat", ["v(rxp)"])
        if abs(data["scale"][-1] - (t_first + nsent * UI)) > 1e-12:
            raise RuntimeError(f"code {code}: run {attempt} stopped at {data['scale'][-1]:.4g} s")
        level, drift = trim.settled_level(data["scale"], data["v(rxp)"], t_first + SETTLE * UI, UI, PERIOD,
                                          DRIFT_BITS, np.inf)
        runs.append((start, drift))
        if abs(drift) <= MAX_DRIFT:
            return level, drift, runs
        start = level
    raise RuntimeError(f"code {code}: the level still moves by {drift * 1e3:.2f} mV per 100 bits after a second run "
                       f"started at the first run's level (limit {MAX_DRIFT * 1e3:.1f})")


def main():
    setup = Setup.from_environment()
    vhi, vmid, vlo = lane.string_levels(setup)
    say("vmid_mv", vmid * 1e3)
    starts = {0: vlo, 12: vhi}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {code: pool.submit(level_at, setup, code, start, vmid) for code, start in starts.items()}
        results = {code: run.result() for code, run in runs.items()}
    for code, (level, drift, runs) in results.items():
        for k, (start, run_drift) in enumerate(runs, 1):
            say(f"code{code}_run{k}_start_mv", start * 1e3)
            say(f"code{code}_run{k}_drift_mv_per_100_bits", run_drift * 1e3)
        say(f"code{code}_runs", len(runs))
        say(f"level_code{code}_mv", level * 1e3)
    say("dc_down_mv", (setup.vdd / 2 - results[0][0]) * 1e3)
    say("dc_up_mv", (results[12][0] - setup.vdd / 2) * 1e3)
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say("cpu_s", sum(u.ru_utime + u.ru_stime for u in cpu))  # this script and its ngspice runs


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"tx_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
