#!/usr/bin/env python3
"""Bench `rx_trim`: the receiver's threshold trim against the line's reference level, with mismatch.

rx_amp with its rx_restore load and the wire loads of spice/rx_slice.sp (input 2 fF, amplifier output 0.6 fF,
restore output 1.2 fF), its ib diode fed 5 uA (the slice's share of the bench's 10 uA reference), on the leaves as
netlisted from xschem (transistors), at the corner that signoff gives.

Mismatch: a copy of $SIGNOFF_NETLIST in $SIGNOFF_DIR with delvtrand = agauss(0, 15 mV / sqrt(nfin), 1) on every
transistor (BSIM-CMG's threshold offset; +30 mV on an nfet moves its drain current exactly as +30 mV on its gate
does, tests/test_trim_kit.py). Seeds 1..30, one deck each, its `.option seed=N` put ahead of the corner's header
(the first seed option of a deck is the one ngspice uses, and the header carries its own).

The input: the amplifier's input is tx_rstring's vmid tap itself, through the tap's own source resistance (about
1.45 kohm, the group's string), not through the reference mode's path (tx_keeper's transmission gate, bumps, channel). The amplifier's
gate takes no DC current, so that path drops nothing of its own at DC; what moves the line's reference level off
the tap is the transmitter's leakage through the gate (tx_keeper's schematic text gives the reference mode's
offset from vdd/2 as under 5 mV at every corner), which belongs to the transmitter's blocks, not in this bench's
cells. The threshold is judged against vmid.
The input is moved by the string's own supply (a bench source): vmid follows it at half its value, and v(vmid)
itself is what the threshold is read against.

Per seed, as the sequencer trims: the input held at vmid (string supply at vdd), the code set from 12 downwards
(this path, amplifier and restore, is non-inverting; code 0 is the lowest threshold), each code's restore output
read at the point of that code's DC sweep (below) where the string's supply is vdd (1 above vdd/2); the first
code that reads 1 is kept. (A separate operating point after each code change was tried first: with the planted
fault of tests/faults/trim_leg_gate.patch, at tt, seed 13, code 6, one started from the previous sweep's last
point returned node voltages near 1e15 V with no error line; the sweeps' points, each started from its
neighbour, did not. Every swept node must stay within 50 mV of the rails, else the bench fails.) At every code
a DC sweep of the input (vmid +-100 mV in 2 mV steps, linearly interpolated) gives the amplifier's threshold, the
input at which its output equals its input. The kept code's threshold lies up to one step below vmid (the
restore's own threshold puts the decision a fraction of a mV from the amplifier's output = input point, so a
kept threshold can sit just above vmid). Printed per seed:
  offset_mv           threshold at the kept code minus vmid
  pretrim_offset_mv   threshold at the middle code 6 minus vmid
and mismatch_samples (seeds run), the worst (largest magnitude) of each, the kept codes, the largest step between
adjacent codes, seeds whose thresholds are not monotonic in the code, and the drawn offsets' spread over their
sigmas (mismatch_sigma_ratio, all devices of all seeds; 1 is the intended spread). Exits non-zero when a
simulation fails or a table can't be read.
"""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing import deck as decks, floorplan, trim  # noqa: E402
from halswing.deck import IREF, code_bits  # noqa: E402
from halswing.sim.ngspice import Setup, run_ngspice  # noqa: E402

SEEDS = range(1, 31)
CODES = range(12, -1, -1)  # the order the sequencer sets them
MIDDLE = 6
IB = IREF / 2  # into the ib diode: the slice's share of the bench's reference current (halswing/deck.py's IREF)
SWEEP_V = 0.2  # the string's supply swept +-0.2 V about vdd: vmid +-100 mV
SWEEP_STEP = 4e-3  # string supply step: 2 mV at vmid (a scratch run of one seed at tt: under 4 uV from 0.5 mV steps)
JOBS = 8  # seeds whose decks may run at once (the machine's pool of slots bounds them further)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def seed_deck(setup, netlist, seed, devices, rshunt=None):
    rshunt = SHUNTS[0] if rshunt is None else rshunt
    vdd = setup.vdd
    lines = [f"* rx_trim: rx_amp + rx_restore, mismatch seed {seed}",
             f".option seed={seed}",  # ahead of the header's own seed option: the first one counts
             f".option rshunt={rshunt:g}",  # see SHUNTS
             f'.include "{setup.header}"', decks.line_scale_lines(setup.header), f'.include "{netlist}"',
             f'.include "{decks.refline_netlist()}"', f'.include "{decks.ROOT / "spice" / "rx_vref.sp"}"',
             "vvdd vdd 0 {vdd}", "vstr str 0 {vdd}", "iib vdd ib %.4g" % IB,
             "xstr vhi vmid vlo str 0 tx_rstring",
             # The forwarded reference from the transmit supply at vdd: the sweep moves the line's string alone, so
             # that each code's threshold is read against the reference that the line's vmid equals at rest.
             decks.vref_source("vref", "vdd"),
             "xamp vmid ao " + " ".join(f"c{i}" for i in range(12)) + " ib vref vdd 0 rx_amp",
             "xres ao ro vdd 0 rx_restore",
             f"cwin vmid 0 {floorplan.load('rx_slice', 'rxpad')}", f"cwao ao 0 {floorplan.load('rx_slice', 'ao')}",
             f"cwdr ro 0 {floorplan.load('rx_slice', 'dr')}"]
    # The code bits as the register block's static outputs hold them: code k sets c0..c(k-1) to 0, the rest to 1.
    lines += [f"vc{i} c{i} 0 {vdd:.6g}" for i in range(12)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "print " + " ".join(f"@n.{dev_path(subckt, name)}[delvtrand]" for subckt, name, _, _ in devices)]
    for code in CODES:
        bits = code_bits(code)
        lines += [f"alter vc{i} dc = {vdd * bit:.6g}" for i, bit in enumerate(bits)]
        lines += [f"dc vstr {vdd - SWEEP_V:.6g} {vdd + SWEEP_V:.6g} {SWEEP_STEP:.6g}",
                  f"wrdata dc_{seed}_{code}.dat v(vmid) v(ao) v(ro)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


INSTANCE = {"rx_amp": "xamp", "rx_restore": "xres"}


def dev_path(subckt, name):
    return f"{INSTANCE[subckt]}.{name}".lower()


# A shunt from every node to ground, tried in turn for a seed whose DC sweeps leave the rails (a sweep that converged
# on nonsense: every node near 1e26 V). Without one, seed 7's sweep at code 11 at ss diverged (CI's run of 2844212,
# rx_amp at 10 n / 14 p); with 1e12 ohm seed 28's at code 4 at ff (CI's run of 5f2fd64), which 1e9 ohm ran; with
# 1e9 ohm for every seed, seed 3's at code 3 at tt diverged (`signoff sim`). So each seed starts at 1e12 ohm and
# takes the next shunt only when a sweep leaves the rails. Between 1e12 and 1e9 ohm, seed 28's vmid moved 15 uV and
# ao 0.25 mV at most at codes 0, 6 and 12 (10 uV at the input, at the amplifier's gain of 25; scratch reruns).
SHUNTS = (1e12, 1e9, 1e10)


def run_seed(setup, netlist, seed, devices):
    """One seed's trim (run_seed_with), each shunt of SHUNTS in turn while the seed's sweeps leave the rails."""
    for k, rshunt in enumerate(SHUNTS):
        try:
            return run_seed_with(setup, netlist, seed, devices, rshunt)
        except RailError:
            if k == len(SHUNTS) - 1:
                raise


class RailError(RuntimeError):
    """A DC sweep whose nodes leave the rails."""


def run_seed_with(setup, netlist, seed, devices, rshunt):
    vdd = setup.vdd
    deck = seed_deck(setup, netlist, seed, devices, rshunt)
    # The time-out guards a hung run only (a seed's deck takes about 5 CPU-s): 15 minutes, as the patched copy of the
    # fault trim_leg_gate at ff took over 5 on seed 9 (its operating point through gmin and source stepping) in a
    # CI-form run of e1f8b55 on a machine loaded to about 20 on its 8 cores, and was killed there.
    log = run_ngspice(deck, setup.folder / f"rx_trim_{seed}.sp", minutes=15)
    draws = trim.read_values(log, [f"@n.{dev_path(s, n)}[delvtrand]" for s, n, _, _ in devices])
    draws = {(s, n.lower()): draws[f"@n.{dev_path(s, n)}[delvtrand]"] for s, n, _, _ in devices}
    bits, vmids, thresholds = {}, {}, {}
    for c in CODES:
        table = trim.read_table(setup.folder / f"dc_{seed}_{c}.dat", ["v(vmid)", "v(ao)", "v(ro)"])
        for name in ("v(vmid)", "v(ao)", "v(ro)"):
            if table[name].min() < -0.05 or table[name].max() > vdd + 0.05:
                raise RailError(f"seed {seed}, code {c}: {name} leaves the rails in the DC sweep (shunt {rshunt:g} ohm)")
        # the sweep's point with the string at vdd: the input held at vmid, as the sequencer holds it
        at = trim.point_at(table["scale"], vdd, SWEEP_STEP / 100)
        vmids[c] = float(table["v(vmid)"][at])
        bits[c] = int(table["v(ro)"][at] > vdd / 2)
        thresholds[c] = trim.threshold(table["v(vmid)"], table["v(ao)"])
    vmid = vmids[MIDDLE]
    if max(abs(v - vmid) for v in vmids.values()) > 1e-4:
        raise RuntimeError(f"seed {seed}: vmid moved with the code by more than 0.1 mV")
    code, found = trim.trim_search(bits)
    return dict(vmid=vmid, bits=bits, thresholds=thresholds, code=code, found=found, draws=draws, rshunt=rshunt)


def main():
    setup = Setup.from_environment()
    text, devices = trim.add_mismatch(setup.netlist.read_text())
    used = [d for d in devices if d[0] in INSTANCE]
    if len([d for d in used if d[0] == "rx_amp"]) < 27 or len([d for d in used if d[0] == "rx_restore"]) < 2:
        raise RuntimeError(f"the netlist's rx_amp / rx_restore hold fewer transistors than drawn: {used}")
    netlist = setup.folder / "cells_mismatch.spice"
    netlist.write_text(text)
    offsets, pretrim, codes, steps, z, first_draws = [], [], [], [], [], set()
    nonmonotonic = failed = 0
    # The seeds' decks side by side (each ngspice run takes a slot of the machine's pool first); read in seed order.
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda seed: run_seed(setup, netlist, seed, used), SEEDS))
    for seed, r in zip(SEEDS, results):
        th = np.array([r["thresholds"][c] for c in range(13)])
        offsets.append((r["thresholds"][r["code"]] - r["vmid"]) * 1e3)
        pretrim.append((r["thresholds"][MIDDLE] - r["vmid"]) * 1e3)
        codes.append(r["code"])
        steps.append(np.diff(th))
        nonmonotonic += int(not np.all(np.diff(th) > 0))
        failed += int(not r["found"])
        z.extend(trim.normalised_draws(r["draws"], used))
        first_draws.add(round(r["draws"][(used[0][0], used[0][1].lower())], 12))
        say("offset_mv", offsets[-1])
        say("pretrim_offset_mv", pretrim[-1])
        print(f"seed {seed}: code {r['code']}, vmid {r['vmid'] * 1e3:.2f} mV, thresholds - vmid (codes 0..12) "
              + " ".join(f"{(t - r['vmid']) * 1e3:.1f}" for t in th), flush=True)
    if len(first_draws) != len(SEEDS):
        raise RuntimeError("two seeds drew the same offset on the same device: the deck's seed is not in force")
    steps = np.array(steps) * 1e3
    say("mismatch_samples", len(SEEDS))
    say("worst_offset_mv", trim.worst(offsets))
    say("worst_pretrim_offset_mv", trim.worst(pretrim))
    say("pretrim_sigma_mv", float(np.std(pretrim, ddof=1)))
    say("pretrim_mean_mv", float(np.mean(pretrim)))
    say("trim_code_min", min(codes))
    say("trim_code_max", max(codes))
    say("trim_failures", failed)
    say("nonmonotonic_seeds", nonmonotonic)
    say("step_min_mv", float(steps.min()))
    say("step_max_mv", float(steps.max()))
    say("mismatch_sigma_ratio", float(np.std(z, ddof=1)))
    say("mismatch_devices", len(used))
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say("cpu_s", sum(u.ru_utime + u.ru_stime for u in cpu))  # this script and its ngspice runs


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"rx_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
