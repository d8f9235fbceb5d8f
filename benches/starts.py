"""Bench `starts`: every operating point that the sign-off's benches start from, at one place, each run as its bench
runs it, with whether it converged and how (benches/link.py starts runs it, through signoff sim at a corner and the
vdd, temperature and wire_scale given to it; `make starts` runs it over the whole range).

The operating points (a DC sweep's points included), by the function that runs them:
  string          lane.string_levels: one tx_rstring (bench lane, bench tx_trim)
  thresholds      blocks.thresholds: 13 data rx_amp and 13 clock replicas, input tied to output (benches model, lane)
  driver_states   blocks.driver_states: a tx_driver per code 0..12 and input bit, its pad held at vmid
  noise           blocks.rx_noise: rx_amp at its threshold at the code nearest vmid, its op, then .ac and .noise
  tx_start_cC_sK  lane.transmit_start as lane_deck runs it for segment K of the corner's lane (benches/link.py's
                  LANE_SEGMENTS, LANE_SEGMENTS_CORNER) with the data's and the clock's transmitters at code C, each
                  line started at vmid (the lane starts each at the settled level at its trained code, which only
                  the model's training gives; the pads are held through lane.HOLD_R in those decks): C = 0, 6, 12;
                  each of its parts (the data and the clock transmitter, the neighbours) is its own deck
  rx_trim_sN      benches/rx_trim.py's op and 13 DC sweeps of mismatch seed N (its run_seed: each shunt of its
                  SHUNTS in turn while a sweep leaves the rails), for every seed of the bench
  tx_trim_cC      benches/tx_trim.py's transient from its operating point (the line held at its start level by
                  .ic) at codes 0 and 12, started as the bench starts them, run for one bit
The transient runs of the benches (the lane, the level copies, the edge and flop runs) start from initial
conditions (uic) and take no operating point.
Printed for each: op_NAME_converged (1 or 0) and op_NAME_method (METHODS: the strongest that ngspice reported
completing in the run or its parts, 0 when it reported none), with the shunt that rx_trim_sN and tx_start_cC_sK
took (op_NAME_rshunt_ohm, the smallest of the parts', 0 for none), then ops, ops_failed and a line for each op in
words. Exits 1 when any failed.
"""
import dataclasses
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rx_trim  # noqa: E402  (benches/rx_trim.py)
import tx_trim  # noqa: E402  (benches/tx_trim.py)
from halswing import blocks, lane, trim  # noqa: E402
from halswing.sim import ngspice  # noqa: E402

# What ngspice 45 prints when a way to an operating point completes, in the order it tries them (a later one is
# tried only when those before it failed): the strongest reported is the op's method.
METHODS = {0: "direct Newton iteration", 1: "gmin stepping", 2: "source stepping", 3: "transient op"}
COMPLETED = ((1, r"(Dynamic|True|spice3) gmin stepping completed"),
             (2, r"Source stepping completed"),
             (3, r"Transient op finished successfully"))
TRIED = ((1, r"Starting (dynamic|true|spice3) gmin stepping"), (2, r"Starting source stepping"),
         (3, r"Transient op started"))
TX_START_CODES = (0, 6, 12)
TX_TRIM_CODES = (0, 12)


def op_method(log):
    """(strongest method completed, methods tried) from an ngspice log: METHODS' keys; 0 and () when the log
    reports no stepping (Newton's iteration converged directly, or the run failed before). Raises ValueError on a
    log that is not text."""
    if not isinstance(log, str):
        raise ValueError("op_method: the log must be text")
    done = [k for k, pattern in COMPLETED if re.search(pattern, log)]
    tried = tuple(k for k, pattern in TRIED if re.search(pattern, log))
    return (max(done) if done else 0), tried


def start_logs(folder, name="tx_start"):
    """The logs of lane.transmit_start's parts in `folder` (the tries that failed, kept as .tryN.log, left out)."""
    return sorted(p for p in Path(folder).glob(f"{name}_*.log") if ".try" not in p.name)


def start_shunt(folder, name="tx_start"):
    """The smallest shunt (ohm) that a part of lane.transmit_start's op took in `folder` (its decks' .option
    rshunt), 0 when none took one."""
    found = [float(m) for p in Path(folder).glob(f"{name}_*.sp")
             for m in re.findall(r"^\.option rshunt=(\S+)", p.read_text(), re.M)]
    return min(found) if found else 0.0


class Starts:
    """Runs each op, keeps its outcome and prints it."""

    def __init__(self, setup, say=print):
        self.setup, self.say, self.results = setup, say, []

    def attempt(self, name, fn, logs, extra=None):
        """Runs fn(); its ngspice logs (paths, or a function that lists them after the run) give the method, and
        extra(fn's value) adds to the result (rshunt: the shunt it took, printed). A RuntimeError or ValueError
        from fn is the op's failure (printed, counted), never raised on. Returns fn's value, or None on failure."""
        t0 = time.time()
        error, value = None, None
        try:
            value = fn()
        except (RuntimeError, ValueError) as err:
            error = str(err)
        logs = logs() if callable(logs) else logs
        texts = [Path(p).read_text(errors="replace") for p in logs if Path(p).exists()]
        if not texts and error is None:
            error = f"no log of the run ({', '.join(str(p) for p in logs)})"
        method, tried = op_method("\n".join(texts))
        result = dict(name=name, ok=error is None, method=method, tried=tried, error=error,
                      wall_s=time.time() - t0, **(extra(value) if extra and error is None else {}))
        self.results.append(result)
        self.say(f"op_{name}_converged = {int(result['ok'])}")
        self.say(f"op_{name}_method = {method}")
        if "rshunt" in result:
            self.say(f"op_{name}_rshunt_ohm = {result['rshunt']:g}")
        words = "converged by " + METHODS[method] if error is None else "FAILED: " + error
        tried_words = ", ".join(METHODS[k] for k in tried) or "none"
        self.say(f"# op {name}: {words} (stepping tried: {tried_words}; {result['wall_s']:.1f} s wall)")
        return value if result["ok"] else None

    def summary(self):
        failed = [r["name"] for r in self.results if not r["ok"]]
        self.say(f"ops = {len(self.results)}")
        self.say(f"ops_failed = {len(failed)}")
        if failed:
            self.say("# failed: " + " ".join(failed))
        return failed


def run(setup, segments, say=print, seeds=None):
    """Every op of the module's list at the setup's place, the lane's transmit half for each of its `segments`
    (the count of segments that bench lane runs at the corner: benches/link.py's LANE_SEGMENTS, LANE_SEGMENTS_CORNER);
    returns the names of those that failed."""
    folder = setup.folder
    s = Starts(setup, say)
    runner = ngspice.Runner(setup, say=lambda text: None)
    taps = s.attempt("string", lambda: lane.string_levels(setup), [folder / "string.log"])
    found = s.attempt("thresholds", lambda: blocks.thresholds(runner), [folder / "thresholds.log"])
    if found is not None:
        thr_data, _, vmid = found
    else:
        thr_data, vmid = None, (taps[1] if taps else setup.vdd / 2)
    s.attempt("driver_states", lambda: blocks.driver_states(runner, range(13), setup.vdd, vmid),
              [folder / "driver_states.log"])
    if thr_data is not None:
        rx_code = blocks.nearest_code(thr_data, vmid)
        s.attempt("noise", lambda: blocks.rx_noise(runner, rx_code, thr_data[rx_code]), [folder / "noise.log"])
    else:
        s.results.append(dict(name="noise", ok=False, method=0, tried=(), error="not run: no thresholds", wall_s=0.0))
        say("op_noise_converged = 0")
        say("# op noise: FAILED: not run, the thresholds' op failed")
    # The lane's transmit half at t = 0, for each segment of the corner's lane.
    the_taps = taps or (vmid + 0.05, vmid, vmid - 0.05)
    for code in TX_START_CODES:
        for k, pattern in enumerate(lane.Pattern().segments(segments)):
            part = dataclasses.replace(setup, folder=folder / f"tx_start_c{code}_s{k}")
            part.folder.mkdir(exist_ok=True)
            codes = {"dtc": code, "ctc": code, "drc": 6, "crc": 6}
            levels = {"data": vmid, "clock": vmid}
            s.attempt(f"tx_start_c{code}_s{k}", lambda: lane.lane_deck(part, codes, the_taps, pattern=pattern, levels=levels),
                      lambda: start_logs(part.folder), extra=lambda _: {"rshunt": start_shunt(part.folder)})
    # rx_trim's op and DC sweeps, every seed.
    text, devices = trim.add_mismatch(setup.netlist.read_text())
    used = [d for d in devices if d[0] in rx_trim.INSTANCE]
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text(text)
    for seed in (seeds if seeds is not None else rx_trim.SEEDS):
        s.attempt(f"rx_trim_s{seed}", lambda: rx_trim.run_seed(setup, netlist, seed, used),
                  [folder / f"rx_trim_{seed}.log"], extra=lambda r: {"rshunt": r["rshunt"]})
    # tx_trim's transient from its operating point, one bit.
    vhi, tap_mid, vlo = the_taps
    for code, start in ((0, vlo), (12, vhi)):
        def one(code=code, start=start):
            text, _ = tx_trim.deck(setup, code, 1, start, tap_mid)
            return ngspice.run_ngspice(text, folder / f"tx_trim_c{code}.sp", minutes=10)
        s.attempt(f"tx_trim_c{code}", one, [folder / f"tx_trim_c{code}.log"])
    return s.summary()
