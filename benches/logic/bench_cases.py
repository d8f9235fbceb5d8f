"""cocotb tests of bench logic on tb_top (halswing_top with its loops closed around model.Bus): the reset test and
the eight cases. Run by benches/logic.py, which reads what each test records.

Every check is recorded (case, check, ok, detail) into the JSON-lines file $HALSWING_LOGIC_RESULTS; a test that
stops on an exception records that as a failed check too. The cases:
  training     training on tests/cases/params_tt.json: done, no fail, codes equal the model's own answer
               (bus.expected; a data line's receiver code of DRX, and the receiver centring's window and code
               against the model's error-free receiver codes at the trained tx code: rx_window_expected; the clock
               centring's window and kept clock receiver code against the model's error-free clock receiver codes
               with the group's bits at their codes during it: ck_window_expected), training
               time under 10 us, then mission data error-free on all 16 bits. Its clock
               levels are the first lane's (the transmitter before its redesign): at the start code 8 the clock
               line sits about 57 mV above the clock receiver's threshold and never crosses it, so both groups'
               data sweeps need the clock retry (to code 7), which the case checks against the model;
  no_code      a params copy whose data levels never reach the eye: the fail flag and exactly the right lines'
               tx fail bits, every clock retry used, the receiver centring's fail bit on every bit with its receiver
               code kept, the clock centring's fail bit on both clocks with their CRX codes kept (no bit of either
               group passes, so no clock receiver code can), training ends (no hang) under 10 us;
  time_out     bit 5's receiver never answers (its returned bits stuck at 0): the alignment step times out, with
               bit 5 alone in the time-out mask; the other bits align; bit 5 alone fails the receiver centring,
               and its group's clock centring does not fail (a bit with no code does not fail its group);
  idle         after the training case: idle, codes held and the data lines quiet, then mission without retraining,
               data error-free at the same word latency;
  reference    reference mode: enref on the data transmitters, data held still, codes unchanged, then mission
               again error-free;
  clock_retry  a params copy with the redesigned transmitter's tt levels (scratch runs of the lumped line on its
               transistors), the clock line's levels 50 mV lower and clock 16's transmitter offset 25 mV up: group
               0's clock crosses at the start code 8, group 1's not at 8 nor 7, only at 9. Group 0 must keep its
               first try while group 1 retries on its own (8, 7, 9), and training must succeed, with the codes of
               the model's answer;
  widest_eye   training on tests/cases/params_ss.json (bench model's own block parameters at ss), where on most
               lines the model's widest eye is not at the middle of the error-free receiver codes (the setup check
               says so): no fail, under 10 us, the receiver centring's checks, and each line's eye at its kept
               receiver code within WIDEST_TOL_UI of the widest at its tx code;
  rxc_time_out training on tests/cases/params_tt.json with the receiver centring's end held off (its fin_w forced
               low while it runs): the step's watchdog ends it at its bound with timed_out set and RXC as the step
               that timed out, and the time-out ends training.
"""
from __future__ import annotations

import json
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np

from halswing import model, training
from halswing.training import (A_ALIGNED, A_CKFAIL, A_CTRL, A_RXFAIL, A_TOMASK, A_TXFAIL, CLOCKS, MODE_IDLE,
                               MODE_MISSION, MODE_REFERENCE, N_CODES, N_DATA, STEP_ALIGN, TX_START, Link, a_force,
                               try_codes, widest_window, word_latency)

ROOT = Path(__file__).resolve().parents[2]
PARAMS_TT = ROOT / "tests" / "cases" / "params_tt.json"
NOISE_SIGMAS = 3.0          # a receiver code within this many noise sigmas of vmid may read either way
MISSION_WORDS = 300
TRAIN_LIMIT_US = 10.0
# the redesigned tx_drive's settled level per code 0..12 from vdd/2 at tt (mV; scratch runs of the lumped line on
# its transistors)
NEW_TX_TT_MV = (-197, -145, -101, -71, -53, -36, -23, -13, 3, 19, 56, 114, 185)


class Recorder:
    def __init__(self, case):
        self.case = case
        self.path = Path(os.environ["HALSWING_LOGIC_RESULTS"])

    def check(self, name, ok, detail=""):
        with self.path.open("a") as fh:
            fh.write(json.dumps({"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail)}) + "\n")
        return bool(ok)

    def known(self, name, ok, detail=""):
        """A listed known miss: recorded and printed (bench logic's known_misses), not counted in failures."""
        with self.path.open("a") as fh:
            fh.write(json.dumps({"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail),
                                 "known_miss": True}) + "\n")
        return bool(ok)


def guarded(case):
    """Runs a case's body; an exception inside it is one failed check of that case (and the test fails)."""
    def wrap(body):
        async def test(dut):
            rec = Recorder(case)
            rec.check("case started", True)
            try:
                await body(dut, rec)
            except Exception as error:  # the case could not finish: that is a failure, never a pass
                rec.check("case ran to its end", False, f"{type(error).__name__}: {error}\n{traceback.format_exc()}")
                raise
            rec.check("case ran to its end", True)
        test.__name__ = body.__name__
        test.__qualname__ = body.__name__
        return cocotb.test()(test)
    return wrap


def rx_agrees(bus, line, code, exp):
    """The trained receiver code against the model's answer: the downward sweep keeps the first code that reads 1,
    which is exp['rx_turn'][0] (the last code reading 1 without noise). A code next to it is accepted where the
    threshold between them lies within NOISE_SIGMAS noise sigmas of vmid (the reading there goes either way).
    Returns (ok, text)."""
    want = exp["rx_turn"][0]
    if want is None:
        return False, f"the model has no turn for line {line}"
    if code == want:
        return True, f"{code}"
    sigma = bus.p.rx_noise_mv_rms * 1e-3
    vmid = bus.p.vmid_v
    if code == want + 1 and bus.threshold(line, code) - vmid < NOISE_SIGMAS * sigma:
        return True, f"{code} (model {want}; code {code}'s threshold {1e3 * (bus.threshold(line, code) - vmid):+.2f} mV from vmid)"
    if code == want - 1 and vmid - bus.threshold(line, want) < NOISE_SIGMAS * sigma:
        return True, f"{code} (model {want}; code {want}'s threshold {1e3 * (bus.threshold(line, want) - vmid):+.2f} mV from vmid)"
    return False, f"{code}, model {want}"


def model_answers(params, res, seed=1, tweak=None):
    """bus.expected(line) for lines 0..17 on a fresh model.Bus of the same seed whose clocks sit settled at the
    clock codes that training found (set_clock twice, the second time long after: Bus.expected reads the clock
    line's level at its last set_clock call, which right after a code change is still the old level)."""
    bus = model.Bus(params, seed=seed)
    if tweak is not None:
        tweak(bus)
    for g, line in enumerate(CLOCKS):
        tx, rx = res["codes"][line]["tx"], res["codes"][line]["rx"]
        bus.set_clock(g, 0.0, tx, rx)
        bus.set_clock(g, 1.0e6, tx, rx)
    return bus, {line: bus.expected(line) for line in range(18)}


# A receiver code whose BER is this passes a PRBS7 check of CHECK_BITS bits half the time (1 - (1 - p)^256 = 1/2)
CHECK_BITS = 32 * 8
BER_CHECK = 1.0 - 0.5 ** (1.0 / CHECK_BITS)
def rx_window_expected(bus, line, tx_code):
    """The model's answers for the receiver centring (RXC) of a data line at its trained tx code, the group's clock
    as set on bus: {'window': the widest run (the first on a tie) of receiver codes 0..12 whose BER at both
    decision instants is under 1e-12 in the statistical eye (bus.stat_eye), 'middle': its middle as the logic takes
    a middle (training.centre_middle), 'seen': the widest run of codes under BER_CHECK (the run a check of 256 bits
    sees), 'seen_middle': its middle as the sweep's window was taken before RXC's edge checks and stress check
    (training.rx_middle),
    'ber': the BER per code}; a run none passes is None, and so its middle."""
    ber = []
    for rx in range(N_CODES):
        eye = bus.stat_eye(line, tx_code, rx)
        ber.append(max(eye["ber_even"], eye["ber_odd"]))
    out = {"ber": ber}
    for key, limit in (("window", model.BER_TARGET), ("seen", BER_CHECK)):
        win = widest_window(sum(1 << k for k in range(N_CODES) if ber[k] >= limit))
        out[key] = win
    out["middle"] = None if out["window"] is None else training.centre_middle(*out["window"])
    out["seen_middle"] = None if out["seen"] is None else training.rx_middle(*out["seen"])
    return out


def widest_rx(bus, line, tx_code):
    """The model's widest statistical eye (1e-12) of a data line over the receiver codes 0..12 at its tx code, the
    group's clock as set on bus: (width in UI, rx code; the lowest code on a tie), and every code's width."""
    widths = [bus.stat_eye(line, tx_code, rx)["width_ui"] for rx in range(N_CODES)]
    best = max(range(N_CODES), key=lambda k: (widths[k], -k))
    return widths[best], best, widths


SWEEP_EDGE_MISS = (
    "known miss: the sweep's run (256 bits a code, the neighbours' PRBS7 at the phases that the word clocks of the "
    "cases before this one leave) can pass a code at its low edge whose BER in the model's statistical eye is 1e-2 "
    "or more: the model's sends and its statistical eye disagree there (notes, section \"Centring on the eye at "
    "1e-12\"); which edge code passes moves with the check's timing, and RXC's stress check adds a check to each "
    "passing code; the kept code is counted against the model's 1e-12 run")


def check_rx_centring(rec, bus, res, eye_tol=None, sweep_known_miss=None):
    """RXC's results against the model (rx_window_expected at each data line's trained tx code). The logic's sweep
    (PRBS7, 256 bits a code, the neighbours at fixed phases) passes receiver codes whose BER in the model's
    statistical eye is far above 1e-12 (about 1e-3 at the run's edges, at times 1e-2 or more), so its run (RXWIN) is
    the model's run at the check's own level (BER_CHECK), which holds the model's error-free run (1e-12). Its stress
    checks (the group's clock receiver one code below and one above its kept CKC window) give each passing code a
    count, and the line keeps the middle of the widest run at the least count (RXSTR). Counted: the sweep's run holds
    the model's 1e-12 run, and its middle (training.rx_middle) lies within one code of the middle of the model's run
    at BER_CHECK; the least-count run lies within the sweep's run; the kept code is its middle
    (training.centre_middle) and lies within the model's 1e-12 run; with eye_tol, the kept code's statistical eye is
    within eye_tol UI of the model's widest over the receiver codes at the line's trained tx code (widest_rx).
    sweep_known_miss: None, or the reason why the sweep's middle against the model's run at the check's level is a
    listed known miss in this case."""
    rec.check("no line fails the receiver centring", res["rc_fail"] == [], f"rc_fail {res['rc_fail']}")
    for line in range(N_DATA):
        tx, rx = res["codes"][line]["tx"], res["codes"][line]["rx"]
        win, run, count = res["rx_windows"][line], res["rx_stress"][line], res["rx_stress_count"][line]
        m = rx_window_expected(bus, line, tx)
        want, mid, seen, smid = m["window"], m["middle"], m["seen"], m["seen_middle"]
        text = (f"logic rx {rx} (sweep {win}, least stress count {count} at {run}, before RXC "
                f"{res['rx_dtx2'][line]}), model run at 1e-12 {want} middle {mid}, at BER {BER_CHECK:.1e} {seen} "
                f"middle {smid}; BER per code " + " ".join(f"{b:.0e}" for b in m["ber"]))
        rec.check(f"line {line} RXC sweep's window holds the model's error-free receiver codes",
                  win is not None and want is not None and win[0] <= want[0] and win[1] >= want[1], text)
        name = (f"line {line} RXC sweep's window's middle within one code of the middle of the model's run at the "
                f"check's level")
        ok = win is not None and smid is not None and abs(training.rx_middle(*win) - smid) <= 1
        if sweep_known_miss is None:
            rec.check(name, ok, text)
        else:
            rec.known(name, ok, f"{text}; {sweep_known_miss}")
        rec.check(f"line {line} RXC least-count run within the sweep's window",
                  win is not None and run is not None and win[0] <= run[0] <= run[1] <= win[1], text)
        rec.check(f"line {line} rx code is the middle of its least-count run",
                  run is not None and rx == training.centre_middle(*run), text)
        rec.check(f"line {line} RXC rx code within the model's error-free receiver codes",
                  want is not None and want[0] <= rx <= want[1], text)
        if eye_tol is not None:
            best, best_rx, widths = widest_rx(bus, line, tx)
            rec.check(f"line {line} RXC rx code's eye within {eye_tol} UI of the model's widest at its tx code",
                      widths[rx] >= best - eye_tol,
                      f"{text}; eye {widths[rx]:.3f} UI at rx {rx}, widest {best:.3f} at rx {best_rx}; per code "
                      + " ".join(f"{w:.2f}" for w in widths))


def code_at(trace, res, line, which, t_ns):
    """A line's tx or rx code (which) at t_ns, from the harness's trace: the code the line's first change after t_ns
    left, or, with no change after it, the code as trained (res['codes'])."""
    for e in trace:
        if e[1] == line and e[2].endswith("-" + which) and e[0] > t_ns:
            return e[3]
    return res["codes"][line][which]


def ckc_data_codes(trace, res):
    """Each data line's (tx, rx) codes while the clock centring (CKC) ran, from the trace: at the time of the
    clocks' first CKC code change (the data codes do not move in CKC). Raises RuntimeError when the trace has no
    CKC entry (the step did not run)."""
    times = [e[0] for e in trace if e[2] == "ckc-rx" and e[1] in CLOCKS]
    if not times:
        raise RuntimeError("the trace has no clock centring (ckc-rx) entry")
    t = min(times)
    return {line: (code_at(trace, res, line, "tx", t), code_at(trace, res, line, "rx", t)) for line in range(N_DATA)}


def ck_window_expected(params, res, group, data_codes, tx_code, seed=1, tweak=None):
    """The model's answers for a clock centring (CKC) sweep of a group: on a fresh model.Bus of the seed, the group's
    clock at clock transmitter code tx_code and each clock receiver code 0..12 in turn (bus.stat_eye's
    clock_codes), every bit of the group not in tx_fail at its codes during CKC (data_codes): per code the worst
    bit's BER at its decision instants, its margin (margin_ps: the distance from its decision instants to its eye's
    edges at 1e-12) and the group's chance of an error in a bit slot (1 - prod(1 - BER)); {'window': the widest run
    (the first on a tie) of codes whose worst bit is under 1e-12, 'seen': the widest run of codes whose group chance
    is under BER_CHECK (the run a check of 256 bits a bit passes at least half the time), their middles as the logic
    takes one (training.ck_middle), 'best': the code with the largest worst-bit margin (the lowest on a tie; None
    where no code has one), 'worst', 'margin', 'group' per code}; a run none passes is None, and so its middle."""
    bus = model.Bus(params, seed=seed)
    if tweak is not None:
        tweak(bus)
    bits = [b for b in range(8 * group, 8 * group + 8) if b not in res["tx_fail"]]
    worst, chance, margin = [], [], []
    for code in range(N_CODES):
        bers, ms = [1.0], [float("nan")]
        if bits:
            bers, ms = [], []
            for b in bits:
                eye = bus.stat_eye(b, data_codes[b][0], data_codes[b][1], clock_codes=(tx_code, code))
                bers.append(max(eye["ber_even"], eye["ber_odd"]))
                ms.append(eye["margin_ps"])
        worst.append(max(bers))
        chance.append(1.0 - float(np.prod([1.0 - b for b in bers])))
        margin.append(min(ms) if all(np.isfinite(ms)) else float("nan"))
    out = {"worst": worst, "group": chance, "margin": margin}
    for key, values, limit in (("window", worst, model.BER_TARGET), ("seen", chance, BER_CHECK)):
        win = widest_window(sum(1 << k for k in range(N_CODES) if values[k] >= limit))
        out[key] = win
        out["middle" if key == "window" else "seen_middle"] = None if win is None else training.ck_middle(*win)
    finite = [k for k in range(N_CODES) if np.isfinite(margin[k])]
    out["best"] = max(finite, key=lambda k: (margin[k], -k)) if finite else None
    return out


def check_clock_centring(rec, params, res, trace, tweak=None):
    """CKC's results against the model (ck_window_expected for each group and sweep). The first sweep runs at the
    clock transmitter code CTX kept; a group whose window reached one end of the code range and not the other sweeps
    again with its clock one code inwards (training.ckc_second_tx); it keeps the second window where that is wider,
    or as wide and reaching fewer ends (training.ckc_keeps_second), with that sweep's transmitter code, and the
    middle of the kept window (training.ck_middle). As for the receiver centring, the logic's check (PRBS7, 256 bits
    a bit of the group) passes codes whose BER in the model is far above 1e-12, so the counted checks: no fail bit;
    the second sweep ran where, and at the code, the rule says; the window and the codes kept follow the rule from
    the logic's own windows; each sweep's window holds the model's 1e-12 run at its transmitter code; the kept code
    lies within the model's 1e-12 run at the kept transmitter code, within one code of the middle of the model's run
    at the check's level there, and within one code of the model's best code there (the largest worst-bit margin).
    (A listed known miss before: in the clock retry group 1's bits at their DTX1 codes had no clock receiver code
    under 1e-12 in the model, so no run to hold; they have one since, at both sweeps' transmitter codes.)"""
    rec.check("no clock fails the clock centring", res["cc_fail"] == [], f"cc_fail {res['cc_fail']}")
    codes = ckc_data_codes(trace, res)
    for g, ck in enumerate(CLOCKS):
        tx, rx = res["codes"][ck]["tx"], res["codes"][ck]["rx"]
        first, second, ctx_tx = res["ck_windows"][ck], res["ck_second"][ck], res["ck_ctx_tx"][ck]
        want_tx2 = training.ckc_second_tx(first, ctx_tx)
        rec.check(f"clock {ck} CKC's second sweep runs where its first window reaches one end of the codes, at the "
                  f"code next to CTX's", (second is None and want_tx2 is None) or
                  (second is not None and second["tx"] == want_tx2),
                  f"first window {first} at CTX's code {ctx_tx}, second sweep {second}, the rule's code {want_tx2}")
        moved = [e[3] for e in trace if e[1] == ck and e[2] == "ckc-tx"]
        rec.check(f"clock {ck} CKC moves its transmitter code only for the second sweep (the trace)",
                  moved == ([] if second is None else [ctx_tx]), f"codes left in CKC {moved}, second {second}")
        keep2 = second is not None and training.ckc_keeps_second(first, second["window"])
        rec.check(f"clock {ck} CKC keeps the second window where its middle has more passing codes on its poorer side, or as many and fewer ends",
                  second is None or second["kept"] == keep2, f"first {first}, second {second}")
        kept, kept_tx = (second["window"], second["tx"]) if keep2 else (first, ctx_tx)
        rec.check(f"clock {ck} tx code is the kept CKC sweep's", tx == kept_tx,
                  f"tx {tx}, kept sweep's {kept_tx} (CTX's {ctx_tx}, second {second})")
        rec.check(f"clock {ck} rx code is the middle of its kept CKC window",
                  kept is not None and rx == training.ck_middle(*kept), f"rx {rx}, kept window {kept}")
        sweeps = [("first", first, ctx_tx)] + ([] if second is None else [("second", second["window"], second["tx"])])
        for name, win, sweep_tx in sweeps:
            m = ck_window_expected(params, res, g, codes, sweep_tx, tweak=tweak)
            want, mid, seen, smid, best = m["window"], m["middle"], m["seen"], m["seen_middle"], m["best"]
            text = (f"logic clock tx {tx} rx {rx} (the {name} sweep at tx {sweep_tx}: window {win}; before CKC rx "
                    f"{res['ck_crx'][ck]}), model at tx {sweep_tx}: run at 1e-12 {want} middle {mid}, at BER "
                    f"{BER_CHECK:.1e} {seen} middle {smid}, best code {best}; worst bit's BER per code "
                    + " ".join(f"{b:.0e}" for b in m["worst"]) + "; its margin (ps) "
                    + " ".join(f"{x:.1f}" for x in m["margin"]))
            rec.check(f"clock {ck} CKC {name} sweep's window holds the model's error-free clock receiver codes",
                      win is not None and want is not None and win[0] <= want[0] and win[1] >= want[1], text)
            if sweep_tx == kept_tx and win == kept:
                rec.check(f"clock {ck} CKC rx code within the model's error-free clock receiver codes",
                          want is not None and want[0] <= rx <= want[1], text)
                rec.check(f"clock {ck} CKC rx code within one code of the middle of the model's run at the check's "
                          f"level", smid is not None and abs(rx - smid) <= 1, text)
                rec.check(f"clock {ck} CKC rx code within one code of the model's best clock receiver code",
                          best is not None and abs(rx - best) <= 1, text)


def clock_tries_expected(params, res, seed=1, tweak=None):
    """Per clock line: the DTX1 clock code the logic should end on, from the model: the first code of the try order
    (training.try_codes) at which some bit of the group has an error-free window (bus.expected's tx_window, 1e-12)
    with the group's clock settled at that code and its receiver at the code training found; None when no try
    gives one. (A code at which the clock line crosses its threshold only just can give a clock whose edges sit
    so far off that no bit passes: the retry goes on there, as the logic does.)"""
    out = {}
    for g, line in enumerate(CLOCKS):
        out[line] = None
        for code in try_codes():
            bus = model.Bus(params, seed=seed)
            if tweak is not None:
                tweak(bus)
            rx = res["ck_crx"][line]   # the clock receiver's code in DTX1: CRX's (CKC comes later)
            bus.set_clock(g, 0.0, code, rx)
            bus.set_clock(g, 1.0e6, code, rx)
            if any(bus.expected(b)["tx_window"] is not None for b in range(8 * g, 8 * g + 8)):
                out[line] = code
                break
    return out


def dtx1_clock_codes(trace, line):
    """The codes a clock line had in DTX1, in order, from the harness's trace: every code it left in DTX1, then the
    one it left when CTX began (the clock starts DTX1 at the start code, as after reset)."""
    left = [e[3] for e in trace if e[1] == line and e[2] == "dtx1-tx"]
    ctx = [e[3] for e in trace if e[1] == line and e[2] == "ctx-tx"]
    return left + ctx[:1]


def check_retry(rec, link, res, want):
    """The DTX1 clock retry against the model's answer `want` (clock_tries_expected)."""
    order = try_codes()
    for line in CLOCKS:
        got = res["ck_dtx1"][line]
        rec.check(f"clock {line}: DTX1 ends on the first try code at which the model passes a bit of the group",
                  want[line] is not None and got["code"] == want[line] and order[got["try"]] == want[line],
                  f"logic code {got['code']} at try {got['try']}, model {want[line]} (order {order})")
        seen = dtx1_clock_codes(link.trace, line)
        rec.check(f"clock {line}: DTX1 tries the codes in order", seen == order[:got["try"] + 1],
                  f"tried {seen}, order {order}")


async def mission_check(link, rec, label, words=MISSION_WORDS, seed=7):
    """Random core words on all 16 bits for `words` words: each bit's returned words must equal those sent at one
    word latency. Returns {line: latency}."""
    rng = np.random.default_rng(seed)
    sent, got = [], []
    dut = link.dut
    for _ in range(words):
        w = rng.integers(0, 256, N_DATA)
        await link.ticks(1)
        dut.tx_word.value = training.pack(np.unpackbits(w.astype(np.uint8)[:, None], axis=1, bitorder="little"))
        value = dut.rx_word.value
        if not value.is_resolvable:
            raise RuntimeError(f"rx_word unknown: {value}")
        sent.append(w)
        got.append(training.unpack(int(value), N_DATA, 8) @ (1 << np.arange(8)))
    sent, got = np.array(sent), np.array(got)
    lat = {}
    for line in range(N_DATA):
        latency, errors = word_latency(sent[:, line], got[:, line])
        lat[line] = latency
        rec.check(f"{label}: bit {line} error-free", errors == 0,
                  f"{errors} wrong words of {words - 24} compared, at latency {latency} words")
    return lat


def pins_now(link):
    return link.pins()


async def check_codes_on_pins(link, rec, res, label):
    pins = pins_now(link)
    bad = [line for line in range(18)
           if (pins["tx"][line], pins["rx"][line]) != (res["codes"][line]["tx"], res["codes"][line]["rx"])]
    rec.check(f"{label}: codes on the pins equal the registers", not bad, f"lines differing: {bad}")


def prbs_ok(bits):
    """True when a bit stream follows PRBS7 (b[k] = b[k-6] XOR b[k-7]) throughout and is not all zero."""
    b = np.asarray(bits, np.uint8)
    return len(b) > 7 and bool(b.any()) and bool(np.all(b[7:] == (b[1:-6] ^ b[:-7])))


# ------------------------------------------------------------------------------------------------ reset test

OUTPUTS = ("rx_word", "txd", "dtc", "drc", "ctc", "crc", "enref_d", "enref_c", "reg_rdata")


def unknown_bits(top):
    """(unknown, read) over every output of halswing_top: bits that are x or z, and bits read."""
    unknown = read = 0
    for name in OUTPUTS:
        text = str(getattr(top, name).value).lower()
        read += len(text)
        unknown += sum(1 for ch in text if ch not in "01")
    return unknown, read


@cocotb.test()
async def reset_test(dut):
    """Every output bit of halswing_top after reset (inputs driven, both clocks running, reset held eight words)."""
    rec = Recorder("reset")
    top = dut.u_dut
    before, read0 = unknown_bits(top)   # at time 0, before any clock: every flop is x
    rec.check("the test sees unknown outputs before reset", before > 0, f"{before} of {read0} unknown at time 0")
    link = Link(dut, bus=None)
    await link.reset(words=8)
    unknown, read = unknown_bits(top)
    width = sum(len(getattr(top, name)) for name in OUTPUTS)
    Path(os.environ["HALSWING_LOGIC_RESET"]).write_text(json.dumps({"unknown": unknown, "read": read}))
    rec.check("outputs read equal the ports' widths", read == width, f"{read} read, {width} wide")
    rec.check("no unknown output after reset", unknown == 0, f"{unknown} of {read} unknown")
    rec.check("rx_word read in full (128 bits)", len(top.rx_word) == 128, f"{len(top.rx_word)}")


# ------------------------------------------------------------------------------------------------ the cases

async def train_and_read(link, rec, max_words=40000):
    status, sim_ns = await link.train(max_words=max_words)
    rec.check("training ends (done, no hang)", sim_ns is not None and status["done"],
              f"status {status} after {sim_ns} ns")
    res = await link.results()
    res["sim_ns"] = sim_ns
    return res


def check_trained(rec, params, res, trace, tweak=None, tx_known_miss=None, eye_tol=None, sweep_known_miss=None):
    """A successful training's checks against the model's answer: done, no fail, no time-out, under 10 us, every
    line's codes and windows. tx_known_miss: None, or the reason why the data tx codes' equality with the model's
    is a listed known miss in this case (then recorded as such, with a counted check that the code lies within one
    code of the model's)."""
    rec.check("no fail flag", not res["fail"], f"rx_fail {res['rx_fail']} tx_fail {res['tx_fail']}")
    rec.check("no time-out", not res["timed_out"], f"step {res['to_step']} lines {res['timed_out_lines']}")
    rec.check("training under 10 us", res["training_us"] < TRAIN_LIMIT_US, f"{res['training_us']} us")
    rec.check("the logic's cycle count agrees with the simulation time", res["sim_ns"] is not None and
              0 <= res["sim_ns"] - res["training_cycles"] < 40, f"{res['training_cycles']} cycles, {res['sim_ns']} ns")
    ref_bus, answers = model_answers(params, res, tweak=tweak)
    for line in range(18):
        exp = answers[line]
        # a data line's receiver code of DRX (against vmid) is the one RXC started from; a clock's of CRX the one
        # CKC started from
        rx_drx = res["rx_dtx2"][line] if line < N_DATA else res["ck_crx"][line]
        ok, text = rx_agrees(ref_bus, line, rx_drx, exp)
        rec.check(f"line {line} rx code equals the model's" + (" (DRX's, before RXC)" if line < N_DATA else
                                                                " (CRX's, before CKC)"), ok, text)
        err, win = res["errors"][line], res["windows"][line]
        rec.check(f"line {line} window is the widest run of its error register", win == widest_window(err),
                  f"window {win}, error register 0x{err:04x}")
        if line < N_DATA:
            text = (f"logic {res['codes'][line]['tx']} (window {win}), model {exp['tx_code']} "
                    f"(window {exp['tx_window']})")
            same = res["codes"][line]["tx"] == exp["tx_code"]
            if tx_known_miss is None:
                rec.check(f"line {line} tx code equals the model's", same, text)
            else:
                rec.known(f"line {line} tx code equals the model's", same, f"{text}; {tx_known_miss}")
                rec.check(f"line {line} tx code within one code of the model's", exp["tx_code"] is not None and
                          abs(res["codes"][line]["tx"] - exp["tx_code"]) <= 1, text)
            ew = exp["tx_window"]
            rec.check(f"line {line} window holds the model's error-free codes",
                      win is not None and ew is not None and win[0] <= ew[0] and win[1] >= ew[1],
                      f"logic {win}, model {ew} (the logic's check is {32 * 8} bits a code, the model's 1e-12)")
        else:
            c = res["ck_ctx_tx"][line]   # CTX's code (CKC's second sweep may move the clock a code from it)
            rec.check(f"clock {line} CTX's tx code is the middle of its window",
                      win is not None and c == training.middle(*win), f"code {c}, window {win}")
    check_rx_centring(rec, ref_bus, res, eye_tol=eye_tol, sweep_known_miss=sweep_known_miss)
    check_clock_centring(rec, params, res, trace, tweak=tweak)


@guarded("training")
async def case_training(dut, rec):
    bus = model.Bus(model.Params.from_json(PARAMS_TT), seed=1)
    link = Link(dut, bus, seed=1, record=True)
    cocotb.start_soon(link.run())
    await link.reset()
    res = await train_and_read(link, rec)
    check_trained(rec, bus.p, res, link.trace)
    check_retry(rec, link, res, clock_tries_expected(bus.p, res))
    rec.check("the training case needs the retry (start code gives no clock)",
              all(res["ck_dtx1"][line]["try"] > 0 for line in CLOCKS), f"{res['ck_dtx1']}")
    await check_codes_on_pins(link, rec, res, "trained")
    # the serial stream of bit 0 in the middle of the first data transmitter sweep is PRBS7
    idx = [i for i, w in enumerate(link.log) if w["tx"][0] == 3 and not w["er_d"][0]]
    run = [i for n, i in enumerate(idx) if i - idx[0] == n]          # the first code 3 (of step dtx1) alone
    stream = np.concatenate([link.log[i]["txbits"][0] for i in run[1:-1]]) if len(run) > 40 else np.zeros(0)
    rec.check("bit 0 sends PRBS7 in the transmitter sweep", prbs_ok(stream), f"{len(stream)} bits")
    # forced codes override, and release gives the trained ones back
    await link.write(a_force(3), (1 << 15) | (9 << 4) | 2)
    await link.ticks(2)
    p = pins_now(link)
    rec.check("forced codes reach the pins", (p["tx"][3], p["rx"][3]) == (2, 9), f"tx {p['tx'][3]} rx {p['rx'][3]}")
    await link.write(a_force(3), 0)
    await link.ticks(2)
    await check_codes_on_pins(link, rec, res, "after release of the force")
    await link.ticks(100)   # bit 3's line settles back from the forced code (10 ns time constant)
    lat = await mission_check(link, rec, "mission")
    # ---------------------------------------------------------------- case idle (on this training)
    idle = Recorder("idle")
    try:
        await link.write(A_CTRL, MODE_IDLE << 4)
        n0 = len(link.log)
        await link.ticks(1000)
        words = link.log[n0 + 4:]
        loud = sum(int(w["txbits"].any()) for w in words)
        idle.check("data lines quiet in idle", loud == 0, f"{loud} of {len(words)} words with a 1 sent")
        moved = sum(1 for w in words if (w["tx"], w["rx"]) != (link.log[n0]["tx"], link.log[n0]["rx"]))
        idle.check("codes held through idle", moved == 0, f"{moved} words with other codes")
        idle.check("no enref in idle", all(not any(w["er_d"]) and not any(w["er_c"]) for w in words))
        await link.write(A_CTRL, MODE_MISSION << 4)
        after = await link.results()
        idle.check("codes survive idle", after["codes"] == res["codes"], "")
        idle.check("status kept (done, no fail)", after["done"] and not after["fail"], "")
        lat2 = await mission_check(link, idle, "mission after idle", seed=8)
        idle.check("word boundaries kept through idle (same latency)", lat2 == lat, f"{lat} -> {lat2}")
        idle.check("case ran to its end", True)
    except Exception as error:
        idle.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        raise
    # ---------------------------------------------------------------- case reference (on this training)
    ref = Recorder("reference")
    try:
        await link.write(A_CTRL, MODE_REFERENCE << 4)
        n0 = len(link.log)
        await link.ticks(300)
        words = link.log[n0 + 4:]
        ref.check("enref on both groups' data transmitters", all(w["er_d"] == [1, 1] for w in words), "")
        ref.check("clock transmitters stay in mission mode", all(w["er_c"] == [0, 0] for w in words), "")
        loud = sum(int(w["txbits"].any()) for w in words)
        ref.check("data held still in reference mode", loud == 0, f"{loud} of {len(words)} words with a 1 sent")
        moved = sum(1 for w in words if (w["tx"], w["rx"]) != (link.log[n0]["tx"], link.log[n0]["rx"]))
        ref.check("codes unchanged in reference mode", moved == 0, f"{moved} words with other codes")
        await link.write(A_CTRL, MODE_MISSION << 4)
        after = await link.results()
        ref.check("registers unchanged after reference mode", after["codes"] == res["codes"], "")
        await mission_check(link, ref, "mission after reference", seed=9)
        ref.check("case ran to its end", True)
    except Exception as error:
        ref.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        raise


@guarded("no_code")
async def case_no_code(dut, rec):
    params = model.Params.from_json(PARAMS_TT)
    # the data line's levels pushed 150 mV below the lowest threshold, still monotonic: no code reaches the eye
    low = min(params.rx_threshold_v) - 0.15
    params.tx_level_v = [low + 0.001 * k for k in range(13)]
    bus = model.Bus(params, seed=1)
    link = Link(dut, bus, seed=1)
    cocotb.start_soon(link.run())
    await link.reset()
    res = await train_and_read(link, rec)
    _, answers = model_answers(params, res)
    want = sorted(line for line in range(N_DATA) if answers[line]["tx_window"] is None)
    rec.check("the model finds no passing code on any bit", want == list(range(N_DATA)), f"{want}")
    rec.check("fail flag set", res["fail"], "")
    rec.check("tx fail bits on exactly the right bits", [l for l in res["tx_fail"] if l < N_DATA] == want,
              f"logic {res['tx_fail']}, model {want}")
    rec.check("clocks fail too (no data bit passes at any clock code)", all(c in res["tx_fail"] for c in CLOCKS),
              f"{res['tx_fail']}")
    rec.check("no receiver fail", res["rx_fail"] == [], f"{res['rx_fail']}")
    rec.check("failed bits left at the start code",
              all(res["codes"][l]["tx"] == TX_START for l in want), "")
    last = len(try_codes()) - 1
    rec.check("both groups used every clock retry", all(res["ck_dtx1"][l]["try"] == last and
              res["ck_dtx1"][l]["code"] == try_codes()[-1] for l in CLOCKS), f"{res['ck_dtx1']}")
    for line in CLOCKS:
        seen = dtx1_clock_codes(link.trace, line)
        rec.check(f"clock {line}: DTX1 tries every code in order", seen == try_codes(), f"tried {seen}")
    rec.check("failed bits' error registers full", all(res["errors"][l] == 0x1FFF for l in want), "")
    rec.check("the receiver centring finds no receiver code on any bit (its fail bits)",
              res["rc_fail"] == list(range(N_DATA)) and all(res["rx_windows"][l] is None for l in range(N_DATA)),
              f"rc_fail {res['rc_fail']}, windows {res['rx_windows']}")
    rec.check("receiver codes kept at their codes of before the centring",
              all(res["codes"][l]["rx"] == res["rx_dtx2"][l] for l in range(N_DATA)),
              f"{[(res['codes'][l]['rx'], res['rx_dtx2'][l]) for l in range(N_DATA)]}")
    rec.check("the clock centring finds no clock receiver code for either group (its fail bits)",
              res["cc_fail"] == list(CLOCKS) and all(res["ck_windows"][c] is None for c in CLOCKS),
              f"cc_fail {res['cc_fail']}, windows {res['ck_windows']}")
    rec.check("no second clock centring sweep (no first window)", all(res["ck_second"][c] is None for c in CLOCKS),
              f"{res['ck_second']}")
    rec.check("clock receiver codes kept at their codes of before the centring (CRX's)",
              all(res["codes"][c]["rx"] == res["ck_crx"][c] for c in CLOCKS),
              f"{[(res['codes'][c]['rx'], res['ck_crx'][c]) for c in CLOCKS]}")
    rec.check("the clocks' codes of before are CRX's (the model's turn against vmid)",
              all(rx_agrees(bus, c, res["ck_crx"][c], bus.expected(c))[0] for c in CLOCKS),
              f"{[rx_agrees(bus, c, res['ck_crx'][c], bus.expected(c))[1] for c in CLOCKS]}")
    seen = [e[3] for e in link.trace if e[2] == "ckc-rx" and e[1] == CLOCKS[0]]
    rec.check("the clock centring swept group 0's clock receiver codes in order (the trace)",
              seen[-(N_CODES - 1):] == list(range(N_CODES - 1)), f"codes left {seen}")
    rec.check("training time bounded", res["training_us"] < TRAIN_LIMIT_US, f"{res['training_us']} us")


@guarded("time_out")
async def case_time_out(dut, rec):
    bus = model.Bus(model.Params.from_json(PARAMS_TT), seed=1)
    link = Link(dut, bus, seed=1, dead_lines=(5,))
    cocotb.start_soon(link.run())
    await link.reset()
    res = await train_and_read(link, rec)
    rec.check("timed-out flag set", res["timed_out"], "")
    rec.check("the alignment step timed out", res["to_step"] == STEP_ALIGN, f"step {res['to_step']}")
    rec.check("time-out mask is bit 5 alone", res["timed_out_lines"] == [5], f"{res['timed_out_lines']}")
    rec.check("every other bit aligned", res["aligned"] == [l for l in range(N_DATA) if l != 5], f"{res['aligned']}")
    rec.check("bit 5's receiver sweep never turns: rx fail", res["rx_fail"] == [5], f"{res['rx_fail']}")
    rec.check("bit 5 has no passing code: tx fail", [l for l in res["tx_fail"] if l < N_DATA] == [5],
              f"{res['tx_fail']}")
    rec.check("the dead bit does not fail its group's clock", not any(c in res["tx_fail"] for c in CLOCKS),
              f"{res['tx_fail']}")
    rec.check("bit 5 alone fails the receiver centring, its receiver code kept",
              res["rc_fail"] == [5] and res["rx_windows"][5] is None and
              res["codes"][5]["rx"] == res["rx_dtx2"][5], f"rc_fail {res['rc_fail']}, bit 5 rx "
              f"{res['codes'][5]['rx']} (before {res['rx_dtx2'][5]}), window {res['rx_windows'][5]}")
    rec.check("the dead bit does not fail its group's clock centring", res["cc_fail"] == [],
              f"cc_fail {res['cc_fail']}, windows {res['ck_windows']}")
    rec.check("fail flag set", res["fail"], "")


RETRY_TX_MISS = (
    "known miss: the logic keeps the middle of its margin window (codes error-free at the trained receiver code and "
    "at rx-1, rx+1, rx-2, rx+2; PRBS7, 256 bits a check, the neighbours' PRBS7 at fixed phases, so 127 pattern "
    "combinations), the model the middle of its 1e-12 window at the receiver code alone; of two middle codes the "
    "logic keeps the upper and the model the lower, and the check passes codes whose BER in the model's "
    "statistical eye is 1e-2 to 1e-7, so the two can differ by a code, either way")


def _retry_params():
    params = model.Params.from_json(PARAMS_TT)
    params.tx_level_v = [params.vmid_v + 1e-3 * v for v in NEW_TX_TT_MV]
    params.tx_clock_level_v = [params.vmid_v + 1e-3 * (v - 50.0) for v in NEW_TX_TT_MV]
    return params


def _retry_tweak(bus):
    bus.tx_off[CLOCKS[0]] += 0.025   # clock 16's transmitter level offset 25 mV up (a mismatch draw)


@guarded("clock_retry")
async def case_clock_retry(dut, rec):
    params = _retry_params()
    bus = model.Bus(params, seed=1)
    _retry_tweak(bus)
    link = Link(dut, bus, seed=1)
    cocotb.start_soon(link.run())
    await link.reset()
    res = await train_and_read(link, rec)
    want = clock_tries_expected(params, res, tweak=_retry_tweak)
    rec.check("the case's setup: group 0's clock runs at the start code, group 1's only after two retries",
              want == {CLOCKS[0]: TX_START, CLOCKS[1]: try_codes()[2]}, f"model {want}")
    check_trained(rec, params, res, link.trace, tweak=_retry_tweak, tx_known_miss=RETRY_TX_MISS,
                  sweep_known_miss=SWEEP_EDGE_MISS)
    check_retry(rec, link, res, want)
    await check_codes_on_pins(link, rec, res, "trained")


# ------------------------------------------------------------------------------------------------ RXC's own cases

PARAMS_SS = ROOT / "tests" / "cases" / "params_ss.json"
WIDEST_TOL_UI = 0.03      # the kept receiver code's eye against the widest at its tx code (widest_eye case)
# RXC's bound in word clocks (rtl/hs_sequencer.sv's LIM_RC with its parameters SETTLE 64, SYNC 2, CHECK_D 32,
# MWAIT 16, the judge stage's JT 2 and the walk's WKB 21): the first code, twelve more, a stress check a code
RXC_BOUND = (64 + 2 + 32 + 2) + 12 * (16 + 2 + 32 + 2) + 21 + 4 + 13 * (16 + 2 + 32 + 2)


@guarded("widest_eye")
async def case_widest_eye(dut, rec):
    """Training on bench model's own block parameters at ss, where the receiver's widest eye is not the middle of
    the run of receiver codes that pass (the inverter receiver's crossings move with its threshold, and its
    threshold steps are finer above the line's level than below): the setup check finds such lines in the model,
    then the trained codes must give an eye within WIDEST_TOL_UI of the widest at each line's tx code."""
    params = model.Params.from_json(PARAMS_SS)
    bus = model.Bus(params, seed=1)
    link = Link(dut, bus, seed=1)
    cocotb.start_soon(link.run())
    await link.reset()
    res = await train_and_read(link, rec)
    ref_bus, _ = model_answers(params, res)
    off = []
    for line in range(N_DATA):
        tx = res["codes"][line]["tx"]
        _, best_rx, _ = widest_rx(ref_bus, line, tx)
        m = rx_window_expected(ref_bus, line, tx)
        if m["window"] is not None and best_rx != m["middle"]:
            off.append((line, best_rx, m["window"]))
    rec.check("the case's setup: on at least four lines the model's widest eye is not at the middle of its "
              "error-free receiver codes, on one at least two codes from it", len(off) >= 4 and
              any(abs(b - training.centre_middle(*w)) >= 2 for _, b, w in off), f"(line, widest rx, 1e-12 run): {off}")
    rec.check("no fail flag", not res["fail"], f"tx_fail {res['tx_fail']} rc_fail {res['rc_fail']}")
    rec.check("no time-out", not res["timed_out"], f"step {res['to_step']}")
    rec.check("training under 10 us", res["training_us"] < TRAIN_LIMIT_US, f"{res['training_us']} us")
    check_rx_centring(rec, ref_bus, res, eye_tol=WIDEST_TOL_UI)


@guarded("rxc_time_out")
async def case_rxc_time_out(dut, rec):
    """RXC's time-out: training on tests/cases/params_tt.json with the step's end held off (the sequencer's fin_w
    forced low once RXC begins, so its last code is checked again and again): the watchdog must end the step at its
    bound, set timed_out with RXC as the step, and end training; the force is then released."""
    from cocotb.handle import Force, Release
    from cocotb.triggers import RisingEdge
    bus = model.Bus(model.Params.from_json(PARAMS_TT), seed=1)
    link = Link(dut, bus, seed=1)
    cocotb.start_soon(link.run())
    await link.reset()
    seq = dut.u_dut.u_seq
    marks = {}

    async def hold_rxc():
        while int(seq.state.value) == 0:
            await RisingEdge(dut.tick)
        marks["start"] = link.now_ns()
        while int(seq.state.value) != training.STEP_RXC:
            await RisingEdge(dut.tick)
        marks["rxc"] = link.now_ns()
        seq.fin_w.value = Force(0)
        while int(seq.state.value) == training.STEP_RXC:
            await RisingEdge(dut.tick)
        marks["end"] = link.now_ns()
        seq.fin_w.value = Release()

    cocotb.start_soon(hold_rxc())
    res = await train_and_read(link, rec)
    rec.check("the step was held (RXC began and ended)", "rxc" in marks and "end" in marks, f"{marks}")
    rec.check("timed-out flag set", res["timed_out"], "")
    rec.check("the receiver centring timed out", res["to_step"] == training.STEP_RXC, f"step {res['to_step']}")
    rec.check("no alignment time-out mask (the step after never ran)", res["timed_out_lines"] == [],
              f"{res['timed_out_lines']}")
    held = marks.get("end", 0.0) - marks.get("rxc", 0.0)
    rec.check("RXC ended at its bound (LIM_RC word clocks)", abs(held - RXC_BOUND) <= 3,
              f"held {held:.0f} ns, bound {RXC_BOUND} word clocks")
    # the time-out ends training: its cycle count stops within a few word clocks of the step's end (the watchdog's
    # step change, then FIN)
    ran = marks.get("end", 0.0) - marks.get("start", 0.0)
    rec.check("the time-out ends training (the cycle count stops with it)",
              "start" in marks and abs(res["training_cycles"] - ran) <= 4,
              f"{res['training_cycles']} cycles, {ran:.0f} ns from the start of training to RXC's end")
