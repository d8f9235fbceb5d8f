#!/usr/bin/env python3
"""Benches `model` and `lane`: the link at the corner that signoff gives.

    python3 benches/link.py model    block simulations -> params.json -> the logic's training on the model ->
                                     the 16-bit bus at the trained codes: statistical eye, code windows, long runs
    python3 benches/link.py lane     the block simulations and the training as bench model (not the bus figures:
                                     statistical eyes, windows, long runs, margin scan), then the transistor lane at
                                     the trained codes of bit 0 and clock 16, and the model against the transistors
                                     on the same bits
    python3 benches/link.py starts   every operating point that the benches start from, alone (benches/starts.py)
    python3 benches/link.py fits     the block simulations alone, every fit the model takes from them checked and
                                     printed with whether it held (halswing/blocks.py); exits 1 when one did not

Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (halswing/blocks.py writes its decks with them), works in $SIGNOFF_DIR,
prints "name = number". Every figure of the bus is from the model (Python), its parameters from the block
simulations (transistors) at this corner; the lane's figures are from the transistors. Rows:
  stat_eye_width_ui   statistical eye width at 1e-12, worst bit of the bus at its trained codes (model estimate,
                      with the noise and jitter printed as model_noise_mv_rms and model_jitter_ps_rms)
  training_us         the logic's training on the model (halswing.training: the real RTL in Icarus)
  tx_window_codes     the narrowest bit's error-free transmitter window (model, at its trained receiver code)
Printed, no row (benches model and lane, budget_figures): stat_eye_budget_width_ui, the statistical eye at 1e-12 of
the worst bit at its trained codes under the budget between two chiplets (model.Budget: each chiplet's supply ripple
a sine of stated peak at the band's worst frequency through the supply sensitivities that the block simulations
measure, a bounded offset of the decision and of its instant; the bench clock source's jitter and the receiver's own
noise and jitter Gaussian), and beside it stat_eye_budget_gauss_width_ui, the same eye under the budget's Gaussian
form (model.GaussBudget: each chiplet's supply noise Gaussian), each with its margin over 0.3 UI and its terms.
Exits non-zero (a line '# ERROR ...' on stderr) when a simulation fails, a fit that the model takes from the block
simulations does not hold (halswing/blocks.py, FitChecks: each fit's figures and whether it held are printed), or
the training can't run. A path of the slice that does not follow its input (stuck_<path> = 1) is a circuit result:
the model then decides nothing, so that the bus's rows fail on it. A training that ends without trained codes on
every line is a result: training_us is then not printed (the row gets no figure), training_stopped_us and
training_trained = 0 are, and the bus's figures are at the codes it left.
"""
import dataclasses
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing import blocks, deck, lane, measure, model  # noqa: E402
from halswing.sim import ngspice, slots, waves  # noqa: E402

LONG_BITS = 100_000  # PRBS7 bits through every data line of the bus in the long run


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def cpu_now():
    """CPU seconds of this script and of its children that have ended (user + system)."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def run_training(params_path, workdir):
    """The logic's training on the model (Icarus under cocotb), in one slot of the machine's pool."""
    try:
        from halswing import training
    except ImportError as error:
        raise RuntimeError(f"the training (halswing.training) is missing: {error}") from None
    t0 = cpu_now()
    with slots.slot():
        result = training.train(str(params_path), str(workdir), seed=1)
    say("cpu_training_s", cpu_now() - t0)
    return result


def least_of(values, what):
    """The key of the least of `values` ({key: figure}) and that figure; of equal figures the first key in the
    dict's order. Raises ValueError on an empty dict or a figure that is not a finite number (`what` names them)."""
    if not values:
        raise ValueError(f"{what}: no figure to pick from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{what}: the figure of {key!r} is {value!r}, not a finite number")
    key = min(values, key=values.get)
    return key, values[key]


def worst_eye(widths):
    """The bit whose statistical eye is narrowest: (bit, width in UI) from {bit: width} (least_of)."""
    return least_of(widths, "the statistical eyes' widths")


def narrowest_window(windows):
    """The bit whose error-free transmitter window is narrowest: (bit, codes) from {bit: codes} (least_of)."""
    return least_of(windows, "the transmitter windows")


def best_eye(bus, line, n_codes=13):
    """The widest statistical eye (Bus.stat_eye at 1e-12) that any transmitter and receiver code pair (0 ..
    n_codes - 1 each) gives a data line, its group's clock as set on bus: (width in UI, tx, rx); of equal widths the
    first pair in (tx, rx) order. Raises ValueError when a width is not a finite number (a check that can't run)."""
    best = None
    for tx in range(n_codes):
        for rx in range(n_codes):
            width = bus.stat_eye(line, tx, rx)["width_ui"]
            if isinstance(width, bool) or not isinstance(width, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(width):
                raise ValueError(f"line {line} at tx {tx} rx {rx}: eye width {width!r} is not a finite number")
            if best is None or width > best[0]:
                best = (float(width), tx, rx)
    if best is None:
        raise ValueError("best_eye: no code to try")
    return best


def shortfalls(widths, best):
    """Each bit's shortfall, its best eye's width (best: {bit: (width, tx, rx)}, best_eye) less its eye at the
    trained codes (widths: {bit: width}), and the bit that falls shortest of its best: ({bit: shortfall},
    (bit, shortfall)), the largest shortfall, of equal ones the first bit in widths' order. Raises ValueError when
    the two don't name the same bits, or a figure is not a finite number (least_of)."""
    if set(widths) != set(best) or not widths:
        raise ValueError(f"shortfalls: the trained widths name bits {sorted(widths)}, the best eyes {sorted(best)}")
    least_of(widths, "the statistical eyes' widths")
    least_of({k: v[0] for k, v in best.items()}, "the best eyes' widths")
    out = {bit: float(best[bit][0] - widths[bit]) for bit in widths}
    bit, neg = least_of({k: -v for k, v in out.items()}, "the shortfalls")
    return out, (bit, -neg)


def bus_figures(params, codes, folder):
    """The bus at the trained codes: statistical eyes, windows, the long run, the margin scan."""
    bus = model.bus_at_codes(params, codes)
    widths, windows = {}, {}
    for line in range(16):
        tx, rx = codes[line]["tx"], codes[line]["rx"]
        eye = bus.stat_eye(line, tx, rx)
        widths[line] = eye["width_ui"]
        exp = bus.expected(line)
        passing = [c for c in range(13) if max(bus.stat_eye(line, c, rx)[k] for k in ("ber_even", "ber_odd")) < model.BER_TARGET]
        runs = model._runs(np.isin(np.arange(13), passing))
        window = max((b - a for a, b in runs), default=0)
        windows[line] = window
        say(f"stat_eye_width_bit{line}_ui", eye["width_ui"])
        say(f"stat_eye_margin_bit{line}_ps", eye["margin_ps"])
        say(f"tx_window_bit{line}_codes", window)
        say(f"expected_rx_code_bit{line}", exp["rx_code"] if exp["rx_code"] is not None else -1)
    worst, width = worst_eye(widths)
    narrow, window = narrowest_window(windows)
    say("stat_eye_width_ui", width)
    say("stat_eye_worst_bit", worst)
    # Each bit's widest eye over every code pair (its group's clock at its trained codes) and the trained codes'
    # shortfall against it: what the training leaves of what the codes could give.
    best = {line: best_eye(bus, line) for line in range(16)}
    short, (short_bit, short_ui) = shortfalls(widths, best)
    for line in range(16):
        say(f"stat_eye_best_bit{line}_ui", best[line][0])
        say(f"stat_eye_best_tx_bit{line}", best[line][1])
        say(f"stat_eye_best_rx_bit{line}", best[line][2])
        say(f"stat_eye_shortfall_bit{line}_ui", short[line])
    say("stat_eye_shortfall_ui", short_ui)
    say("stat_eye_shortfall_bit", short_bit)
    note("stat_eye_shortfall_ui: the largest of the 16 bits' best eye (any tx, rx code pair 0..12, clocks at their "
         "trained codes) less the eye at its trained codes; model estimate")
    say("tx_window_codes", window)
    say("tx_window_narrowest_bit", narrow)
    # Long run: PRBS7 through every data line at its trained codes, noise and jitter drawn (fixed seeds).
    bits = np.resize(measure.prbs7(127), LONG_BITS).astype(np.uint8)
    errors = 0
    for line in range(16):
        got = bus.send(line, 0.0, bits, codes[line]["tx"], codes[line]["rx"])
        e = int(np.sum(got != bits))
        errors += e
        say(f"long_errors_bit{line}", e)
    say("long_bits_per_line", LONG_BITS)
    say("long_bits", LONG_BITS * 16)
    say("long_errors", errors)
    say("long_ber_estimate", errors / (LONG_BITS * 16))
    note("long_ber_estimate is a model estimate, with the noise and jitter printed above"
         + (f"; no error in {LONG_BITS * 16} bits bounds the rate only to about {3 / (LONG_BITS * 16):.1g} (95 %)"
            if errors == 0 else ""))
    # Margin scan: eye width of bit 0 and of the worst bit against a threshold offset.
    offsets = np.arange(-30, 31, 2.5) * 1e-3
    scan = {}
    for line in sorted({0, worst}):
        scan[line] = [bus.stat_eye(line, codes[line]["tx"], codes[line]["rx"], theta_shift_v=o)["width_ui"] for o in offsets]
    plot_margin(offsets, scan, folder / "margin_scan.png", params.corner)
    return bus, widths, windows


BUDGET_ROW_UI = model.BUDGET_ROW_UI  # the width a row of the budget's eye would ask (the specification's 0.3 UI)
BUDGET_AIM_UI = 0.5  # the budget's aim


def say_eye(form, eye, worst_key, worst_what):
    """One form's eye under the budget (form "" the bounded one, "_gauss" the Gaussian): each group's terms (the
    worst edge and phase, worst_key, as a note), the Gaussian noise and jitter at the decision, each bit's width, the
    worst bit's and its margin."""
    for group, terms in eye["terms"].items():
        for name, value in terms.items():
            if name == worst_key:
                note(f"budget{form} group {group}: {worst_what} at data edge / clock phase {value}")
                continue
            say(f"budget{form}_group{group}_{name}", value)
    say(f"budget{form}_noise_mv_rms", eye["noise_mv_rms"])
    say(f"budget{form}_jitter_ps_rms", eye["jitter_ps_rms"])
    for line in range(16):
        say(f"stat_eye_budget{form}_width_bit{line}_ui", eye["widths"][line])
    say(f"stat_eye_budget{form}_width_ui", eye["width_ui"])
    say(f"stat_eye_budget{form}_worst_bit", eye["worst_line"])
    say(f"stat_eye_budget{form}_margin_ui", eye["margin_ui"])


def budget_figures(params, codes, budget=None, gauss=None, eye=None):
    """The statistical eyes under the budget between two chiplets, both forms, each the worst line at its trained
    codes, with its margin over BUDGET_ROW_UI, every term for each group, the eye without the supply's part, and the
    largest supply ripple (noise) on both chiplets under which it keeps BUDGET_ROW_UI and BUDGET_AIM_UI:
      stat_eye_budget_width_ui        the bounded form (model.Budget, model.stat_eye_budget): each chiplet's supply
                                      ripple a sine of stated peak at the band's worst frequency (budget_worst_f_hz)
                                      and relative phase, a bounded offset of the decision (budget_v_mv) and of its
                                      instant (budget_t_ps), the source's and the receiver's own Gaussian;
      stat_eye_budget_gauss_width_ui  the Gaussian form (model.GaussBudget, model.stat_eye_budget_gauss): each
                                      chiplet's supply noise Gaussian, in quadrature with the receiver's own.
    A Params whose paths are stuck (the model decides nothing) gives no eye: 0 UI, and no terms; one without supply
    sensitivities (fit_supply did not hold), or without the forwarded reference's (ref_tau_ns, rx_ref_follow), no
    figure (never a zero). Figures from the model (Python) on block parameters from transistors. `eye`: the bounded
    form's model.stat_eye_budget at these params, codes and budget when the caller has it (bench lane's ripple lane,
    ripple_budget), so that it is not computed twice."""
    budget = budget or model.Budget()
    gauss = gauss or model.GaussBudget()
    for name in ("supply_tx_mv_peak", "supply_rx_mv_peak", "band_lo_hz", "band_hi_hz", "band_points",
                 "source_jitter_ps_rms"):
        say(f"budget_{name}", getattr(budget, name))
    for name in ("supply_tx_mv_rms", "supply_rx_mv_rms", "band_lo_hz", "band_hi_hz", "source_jitter_ps_rms"):
        say(f"budget_gauss_{name}", getattr(gauss, name))
    if not params.decides():
        for form in ("", "_gauss"):
            say(f"stat_eye_budget{form}_width_ui", 0.0)
            say(f"stat_eye_budget{form}_margin_ui", -BUDGET_ROW_UI)
        note("the budget's eyes: none (a path of the slice does not follow its input)")
        return None
    if not params.supply_sens:
        # not measured (fit_supply failed): no figure, never a zero
        note("the budget's eyes: not measured (no supply sensitivities: fit_supply did not hold); "
             "stat_eye_budget_width_ui and stat_eye_budget_gauss_width_ui not printed")
        return None
    try:
        model.check_supply_sens(params.supply_sens, complete=True)
    except ValueError as error:
        note(f"the budget's eyes: not measured ({error}); stat_eye_budget_width_ui and "
             "stat_eye_budget_gauss_width_ui not printed")
        return None
    eye = eye if eye is not None else model.stat_eye_budget(params, codes, budget)
    say("budget_worst_f_hz", eye["worst_f_hz"])
    say_eye("", eye, "t_worst", "the worst timing term")
    say("budget_v_mv", eye["v_mv"])
    say("budget_t_ps", eye["t_ps"])
    for k, (f_hz, width) in enumerate(zip(eye["f_hz"], eye["width_f_ui"])):
        say(f"budget_sweep{k}_f_hz", f_hz)
        say(f"stat_eye_budget_sweep{k}_width_ui", width)
    quiet = model.stat_eye_budget(params, codes, dataclasses.replace(budget, supply_tx_mv_peak=0.0,
                                                                     supply_rx_mv_peak=0.0))
    say("stat_eye_budget_nosupply_width_ui", quiet["width_ui"])
    for target, tag in ((BUDGET_ROW_UI, "0p3"), (BUDGET_AIM_UI, "0p5")):
        say(f"budget_supply_tolerated_{tag}ui_mv_peak", model.supply_tolerated(params, codes, budget, target))
    note("stat_eye_budget_width_ui: model estimate at 1e-12 under the bounded budget printed above (budget_*: each "
         "chiplet's supply ripple a sine of budget_supply_*_mv_peak at the band's worst frequency budget_worst_f_hz, "
         "its offset of the decision budget_v_mv and of its instant budget_t_ps, the Gaussian noise and jitter "
         "budget_noise_mv_rms, budget_jitter_ps_rms); no row of the locked limits holds it; "
         "budget_supply_tolerated_*_mv_peak: the largest ripple on both chiplets under which that eye keeps 0.3 / "
         "0.5 UI, the budget's other terms kept")
    g_eye = model.stat_eye_budget_gauss(params, codes, gauss)
    say_eye("_gauss", g_eye, "jitter_worst", "the worst jitter")
    g_quiet = model.stat_eye_budget_gauss(params, codes, dataclasses.replace(gauss, supply_tx_mv_rms=0.0,
                                                                              supply_rx_mv_rms=0.0))
    say("stat_eye_budget_gauss_nosupply_width_ui", g_quiet["width_ui"])
    for target, tag in ((BUDGET_ROW_UI, "0p3"), (BUDGET_AIM_UI, "0p5")):
        say(f"budget_gauss_supply_tolerated_{tag}ui_mv_rms", model.supply_tolerated_gauss(params, codes, gauss, target))
    note("stat_eye_budget_gauss_width_ui: the same eye under the budget's Gaussian form (budget_gauss_*: each "
         "chiplet's supply noise Gaussian of budget_gauss_supply_*_mv_rms over the band, read at 1e-12), printed "
         "beside the bounded form; budget_gauss_supply_tolerated_*_mv_rms: the largest such noise that keeps 0.3 / "
         "0.5 UI")
    return eye, g_eye


def plot_margin(offsets, scan, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    for line, widths in scan.items():
        ax.plot(offsets * 1e3, widths, marker="o", ms=3, label=f"bit {line}")
    ax.axhline(0.3, color="r", ls="--", lw=1, label="the specification's 0.3 UI")
    ax.set_xlabel("threshold offset from the trained threshold (mV)")
    ax.set_ylabel("statistical eye width at 1e-12 (UI)")
    ax.set_title(f"margin scan, corner {corner} (model, block parameters from transistors)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def clock_figures(params, codes):
    """The clock front end's figures (block simulations) and ck's high time of each group at its trained clock
    codes (model: the clock line settled, its two PRBS guard lines' crosstalk, model.clock_high_times): mean, least,
    greatest over 128 clock periods and the same without crosstalk (quiet). A group whose ck has no high pulse
    prints count 0 and no time."""
    for name in model.Params.CLOCK_FE_FIELDS:
        say(name, getattr(params, name))
    bus = model.bus_at_codes(params, codes)
    for group, line in ((0, 16), (1, 17)):
        high = model.clock_high_times(bus, group, codes[line]["tx"], codes[line]["rx"])
        if high is None:
            say(f"model_ck_high_group{group}_count", 0)
            note(f"group {group}: the model's ck has no high pulse at clock codes "
                 f"{codes[line]['tx']} / {codes[line]['rx']}")
            continue
        say(f"model_ck_high_group{group}_count", high["count"])
        for key in ("mean", "min", "max", "quiet"):
            if high[key] is not None:
                say(f"model_ck_high_group{group}_{key}_ps", high[key])


REF_BAND_HZ = (10e6, 1e9)  # the band of the receivers' supply sensitivity figures (the budget's band)


def reference_figures(params, codes):
    """The receivers' supply sensitivities with the forwarded reference (block simulations at the corner,
    Params.supply_sens; transistors), and what they make of the clock's crossing through each group's clock edge at
    its trained codes (the model's clock phases: slope_up for ck, slope_down for ckb):
      ref_rx_threshold_dc_mv_per_mv, ref_rx_clock_threshold_dc_mv_per_mv   the data and clock receivers' threshold a
                                         mV of the receive chiplet's supply, its reference held (DC)
      ref_rx_threshold_band_rms_mv_per_mv  the data receiver's, as rms over REF_BAND_HZ (flat density, AC)
      ref_follow                         the threshold a mV of the reference (DC)
      ref_tau_ns                         the reference path's low pass, from the string's vmid to vref
      ref_tx_line_less_threshold_mv_per_mv  the line's settled level less the threshold, a mV of the transmit
                                         chiplet's supply (DC): tx_level - ref_follow x tx_vmid
      ref_clock_crossing_rx_ps_per_mv, ref_clock_crossing_tx_ps_per_mv   the clock's sampling edge a mV of the receive
                                         / transmit chiplet's supply (DC; the larger of ck's and ckb's, both groups):
                                         its path's delay move plus the clock threshold's move over the edge's
                                         slope, and the clock line's level less the reference over the slope.
    Prints nothing but a note when the Params carry no sensitivities."""
    s = params.supply_sens
    if not s:
        note("no supply sensitivities (the fit fit_supply failed or did not run): the receivers' reference figures "
             "are not printed")
        return
    say("ref_rx_threshold_dc_mv_per_mv", s["rx_threshold_mv_per_mv"])
    say("ref_rx_clock_threshold_dc_mv_per_mv", s["rx_clock_threshold_mv_per_mv"])
    band = model.band_mean_square(s["rx_threshold_ac_hz"], s["rx_threshold_ac_mv_per_mv"], *REF_BAND_HZ)
    say("ref_rx_threshold_band_rms_mv_per_mv", math.sqrt(band))
    say("ref_follow", s["rx_ref_follow"])
    say("ref_tau_ns", s["ref_tau_ns"])
    tx_less = s["tx_level_mv_per_mv"] - s["rx_ref_follow"] * s["tx_vmid_mv_per_mv"]
    say("ref_tx_line_less_threshold_mv_per_mv", tx_less)
    bus = model.bus_at_codes(params, codes)
    worst_rx = worst_tx = None
    for group, line in ((0, 16), (1, 17)):
        phases = bus.clock_phases(group, bus.state[line].t_last_ns)
        if phases is None:
            note(f"group {group}: no clock at its trained codes: its clock crossing's supply figures are not printed")
            continue
        for slope_key, own_key in (("slope_up", "ck_rise_ps_per_mv"), ("slope_down", "ckb_rise_ps_per_mv")):
            slope = phases[slope_key] * 1e3  # mV/ps
            rx = s[own_key] + s["rx_clock_threshold_mv_per_mv"] / slope
            tx = tx_less / slope
            worst_rx = rx if worst_rx is None or abs(rx) > abs(worst_rx) else worst_rx
            worst_tx = tx if worst_tx is None or abs(tx) > abs(worst_tx) else worst_tx
    if worst_rx is not None:
        say("ref_clock_crossing_rx_ps_per_mv", worst_rx)
        say("ref_clock_crossing_tx_ps_per_mv", worst_tx)




def model_part(setup, with_bus_figures=True):
    """Block simulations, params.json, the training and (with_bus_figures, bench model) the bus figures; bench
    lane passes with_bus_figures=False: its rows need only the trained codes and the bus at them (bus_at_codes)."""
    # The supply sensitivities run in both benches (the budget's figures, budget_figures, are printed by both).
    params, figures = blocks.block_params(setup, say=lambda text: print(text, flush=True), supply=True)
    # Each chiplet's own supply, when the run sets it: the block simulations ran at the corner's vdd, and the model
    # (so the training) takes the two chiplets' DC offsets through their supply sensitivities (at_chiplet_supplies).
    d_tx, d_rx = lane.chiplet_offsets_mv(setup.header.read_text(), setup.vdd)
    if d_tx or d_rx:
        params = model.at_chiplet_supplies(params, d_tx, d_rx)
        say("model_supply_tx_offset_mv", d_tx)
        say("model_supply_rx_offset_mv", d_rx)
        note(f"the model at the chiplets' supplies: transmitter {d_tx:+g} mV, receiver {d_rx:+g} mV from vdd, a DC "
             "linearisation on the block simulations' supply sensitivities (model.at_chiplet_supplies)")
    params_path = setup.folder / "params.json"
    params.to_json(params_path)
    for name, value in figures.items():
        say(name, value)
    for name in ("fe_delay_rise_ps", "fe_delay_fall_ps", "fe_shift_rise_ps_per_mv", "fe_shift_fall_ps_per_mv",
                 "fe_charge_rise_v_ps", "fe_charge_fall_v_ps", "fe_fixed_rise_ps", "fe_fixed_fall_ps",
                 "clk_delay_rise_ps", "clk_delay_fall_ps", "flop_setup_ps", "flop_hold_ps", "flop_flip_ps", "flop_aperture_ps", "level_tau_ns"):
        say(name, getattr(params, name))
    say("model_noise_mv_rms", params.rx_noise_mv_rms)
    say("model_jitter_ps_rms", params.clock_jitter_ps_rms)
    note("the model assumes the receiver's input-referred noise (model_noise_mv_rms, Gaussian, from .noise of rx_amp) "
         "and the clock path's random jitter (model_jitter_ps_rms, Gaussian: that noise over the clock line's slope)")
    result = run_training(params_path, setup.folder / "training")
    trained = bool(result["done"]) and not result["fail"] and not result["timed_out"]
    if trained:
        say("training_us", result["training_us"])
    else:
        # Not a time to trained codes: the row training_time gets no figure (a failure), the time is printed apart.
        say("training_stopped_us", result["training_us"])
        note(f"training ended without trained codes on every line: tx_fail {result.get('tx_fail')}, "
             f"rx_fail {result.get('rx_fail')}, timed out {result.get('timed_out_lines')}")
    say("training_done", int(bool(result["done"])))
    say("training_fail", int(bool(result["fail"])))
    say("training_timed_out", int(bool(result["timed_out"])))
    codes = {int(k): v for k, v in result["codes"].items()}
    for line in range(18):
        say(f"code_tx_line{line}", codes[line]["tx"])
        say(f"code_rx_line{line}", codes[line]["rx"])
    clock_figures(params, codes)
    say("code_dtc", codes[0]["tx"])
    say("code_drc", codes[0]["rx"])
    say("code_ctc", codes[16]["tx"])
    say("code_crc", codes[16]["rx"])
    (setup.folder / "training.json").write_text(json.dumps({k: v for k, v in result.items() if k != "trace"}, default=str, indent=1))
    if not with_bus_figures:
        note("lane mode: the bus's statistical eyes, code windows, long runs and margin scan are not run here "
             "(bench model gives them); the bus is set at the trained codes for the comparison")
        return params, codes, model.bus_at_codes(params, codes), trained
    if not trained:
        note("the bus figures below are at the codes the training left (lines that failed keep their last codes)")
    t0 = cpu_now()
    with slots.slot():  # this script's own numerical work, in one slot of the machine's pool
        bus, widths, windows = bus_figures(params, codes, setup.folder)
    say("cpu_bus_figures_s", cpu_now() - t0)
    t0 = cpu_now()
    with slots.slot():
        budget_figures(params, codes)
    say("cpu_budget_figures_s", cpu_now() - t0)
    reference_figures(params, codes)
    return params, codes, bus, trained


LANE_SEGMENTS = 1  # the lane's checked bits as this many decks side by side (lane.Pattern.segments)
LANE_SEGMENTS_CORNER = {}  # corners that take another count
# One deck a run: each segment pays its own 8 UI of lead, 16-bit preamble and 12 tail bits (with the padding to 4
# bits, about 40 UI: 17 % of a 232-UI segment, 24 % of a 168-UI one), and the sign-off runs six lanes, nine model and
# block runs and the other benches side by side on the machine's cores, so that splitting a lane into segments
# shortens its own wall time but not the sign-off's, whose length is every bench's CPU over the cores (Design
# failures, "CI time"). Bench lane before this change (`signoff sim`, wire scale 1): at tt two segments of 499 and
# 491 CPU-s, at ff three of 380, 408 and 420.


def cpu_per_bit(cpus, checked):
    """The lane's transient CPU a checked bit: every segment's run (its preamble and tail included) over all their
    checked bits. nan when a run's CPU was not read (nan among cpus); ValueError when the lists differ in length or
    no bit was checked."""
    if len(cpus) != len(checked) or not cpus:
        raise ValueError(f"cpu_per_bit: {len(cpus)} CPU figures for {len(checked)} segments")
    if sum(checked) <= 0:
        raise ValueError("cpu_per_bit: no checked bit")
    return float(sum(cpus)) / sum(checked)


# The places (corner, wire_scale) where bench lane runs the ripple lane beside the rows' lane (lane.Ripple: each
# chiplet's supply a sine of the budget's peak at the budget's worst frequency, the chiplets in opposite phase, and
# random jitter on every bench edge). Its figures (ripple_*) are printed, and no row reads them. Its CPU in bench lane
# (`signoff sim`, this tree): 483 / 443 / 435 / 421 / 619 s at tt, tt with doubled wires, ss, ss doubled, ff, beside
# the rows' lane's 434 / 382 / 347 / 324 / 493; at ff with doubled wires its deck (KLU, 2.5 ps) ran over run_lane's
# 55 minutes and was stopped, so that place is left out.
RIPPLE_PLACES = {("tt", 1.0), ("ss", 1.0), ("ff", 1.0), ("tt", 2.0), ("ss", 2.0)}


def ripple_budget(params, codes):
    """The budget's bounded eye (model.stat_eye_budget at model.Budget()) that the ripple lane takes its frequency and
    peak from, or (None, why) where budget_figures prints none (a stuck path, no supply sensitivities)."""
    if not params.decides():
        return None, "a path of the slice does not follow its input (the model decides nothing)"
    if not params.supply_sens:
        return None, "no supply sensitivities (fit_supply did not hold)"
    try:
        model.check_supply_sens(params.supply_sens, complete=True)
    except ValueError as error:
        return None, str(error)
    eye = model.stat_eye_budget(params, codes, model.Budget())
    if not (math.isfinite(eye["worst_f_hz"]) and eye["worst_f_hz"] > 0):
        return None, "the budget's eye has no worst frequency (no clock at the trained codes)"
    return eye, ""


def say_ripple(result, budget_eye, cpu):
    """The ripple lane's figures, prefixed ripple_: bit errors and bits checked, the flop input's eye, the least
    sampling margin and which, the on-die supplies' sine and extremes, and beside them the model's budget eye at the
    same place (stat_eye_budget_width_ui and bit 0's, as budget_figures prints them)."""
    for name in ("bit_errors", "bits_checked", "eye_width_ui", "eye_height_mv", "least_margin_ps",
                 "least_margin_which", "rx_swing_mv", "bump_eye_width_ui", "ck_flop_after_ps", "ck_flop_before_ps",
                 "ckb_flop_after_ps", "ckb_flop_before_ps"):
        if name in result:
            say(f"ripple_{name}", result[name])
    for name, value in result.items():
        if name.startswith("lane_supply_"):
            say("ripple_" + name[len("lane_"):], value)
    note("ripple_least_margin_which: 1 ck flop after the data's crossing, 2 ck flop before the next, 3 and 4 the "
         "ckb flop's")
    say("ripple_stat_eye_budget_width_ui", budget_eye["width_ui"])
    say("ripple_stat_eye_budget_width_bit0_ui", budget_eye["widths"][0])
    say("cpu_ripple_lane_s", cpu)


def lane_part(setup, params, codes, bus):
    """The transistor lane at the trained codes of bit 0 and clock 16, started at the model's settled levels, and
    the model against the transistors on the same bits, codes and neighbour patterns. The 383 checked bits run as
    LANE_SEGMENTS decks at once (LANE_SEGMENTS_CORNER where a corner takes more), each in its own folder (segment0,
    ...), each from the settled levels with the
    preamble's bits that come before its first checked bit in the whole run (lane.Pattern) and its neighbours'
    sequences where the whole run has them; measure_segments pools their eyes and sums their errors, and the model
    runs the whole run's bits. Each segment costs its own 40 UI of lead, preamble, tail and padding (LANE_SEGMENTS).
    Both chiplets sit on their own supply networks (lane.supply_network). At RIPPLE_PLACES the ripple lane runs
    beside them, one deck of the whole run in folder ripple (lane.Ripple at the budget's worst frequency and peak).
    Returns the budget's eye when the ripple lane computed it (for budget_figures), else None."""
    from concurrent.futures import ThreadPoolExecutor
    lane_codes = {"dtc": codes[0]["tx"], "ctc": codes[16]["tx"], "drc": codes[0]["rx"], "crc": codes[16]["rx"]}
    levels = model.start_levels_for_lane(bus, lane_codes["dtc"], lane_codes["ctc"])
    for key, value in levels.items():
        say(f"lane_start_{key}_mv", value * 1e3)
    vdd_tx, vdd_rx = lane.chiplet_levels(setup)
    say("lane_vdd_tx_v", vdd_tx)
    say("lane_vdd_rx_v", vdd_rx)
    taps = lane.string_levels(setup)
    segments = lane.Pattern().segments(LANE_SEGMENTS_CORNER.get(setup.corner, LANE_SEGMENTS))
    place = (setup.corner, lane.header_param(setup, "wire_scale"))
    budget_eye, ripple = None, None
    if place in RIPPLE_PLACES:
        budget_eye, why = ripple_budget(params, codes)
        if budget_eye is None:
            say("ripple_ran", 0)
            note(f"the ripple lane did not run: {why}")
        else:
            b = model.Budget()
            if b.supply_tx_mv_peak != b.supply_rx_mv_peak:
                raise ValueError("the budget's two chiplets' ripples differ: the ripple lane takes one peak")
            ripple = lane.Ripple(f_hz=float(budget_eye["worst_f_hz"]), peak_v=b.supply_tx_mv_peak * 1e-3)
            say("ripple_f_hz", ripple.f_hz)
            say("ripple_peak_mv", ripple.peak_v * 1e3)
            say("ripple_jitter_ps_rms", ripple.jitter_s * 1e12)
            note(f"the ripple lane's jitter: every bench edge moved by a Gaussian draw from numpy's "
                 f"default_rng({ripple.seed}), in the deck's order")
    else:
        note(f"the ripple lane does not run at corner {place[0]}, wire scale {place[1]:g} (RIPPLE_PLACES)")

    def one(k, segment, rip=None):
        # Each segment's deck (its transmitters' start state is an operating point of its own) and its run, side
        # by side as the machine's pool of slots allows.
        folder = setup.folder / (f"segment{k}" if rip is None else "ripple")
        folder.mkdir(exist_ok=True)
        part = dataclasses.replace(setup, folder=folder)
        deck, info = lane.lane_deck(part, lane_codes, taps, pattern=segment, levels=levels, ripple=rip)
        _, retries = lane.run_lane(deck, info, folder / "lane.sp", minutes=55)
        return folder, info, retries

    def ripple_one():
        try:
            return one(0, lane.Pattern(), ripple), None
        except (RuntimeError, ValueError) as error:
            return None, error

    # The ripple lane runs beside the segments; the rows' figures are measured and printed before it is waited for.
    pool = ThreadPoolExecutor(max_workers=len(segments) + 1)
    ripple_job = pool.submit(ripple_one) if ripple is not None else None
    try:
        runs = list(pool.map(one, range(len(segments)), segments))
    except BaseException:
        pool.shutdown(wait=True)
        raise
    say("lane_retries", sum(retries for _, _, retries in runs))
    say("lane_segments", len(runs))
    cpus = []
    for k, (folder, info, _) in enumerate(runs):
        cpus.append(ngspice.CPU_S.get(str(folder / "lane.sp"), math.nan))
        say(f"cpu_lane_segment{k}_s", cpus[-1])
        say(f"cpu_lane_start{k}_s", ngspice.CPU_S.get(str(folder / "tx_start.sp"), math.nan))
    say("cpu_lane_s_per_bit", cpu_per_bit(cpus, [info["n_checked"] for _, info, _ in runs]))
    pairs = [(waves.read_wrdata(folder / "lane.dat", info["probes"]), info) for folder, info, _ in runs]
    threshold = bus.threshold(0, lane_codes["drc"])
    c_line = lane.line_capacitance(setup)
    result = lane.measure_segments(pairs, vdd_rx, c_line, bump_threshold=threshold)
    for name, value in result.items():
        if isinstance(value, (int, float, np.integer, np.floating)):
            say(name, value)
    note("energy: the slice's own, at its four supply ports (each chiplet's vddd and vddc, metered between the "
         "on-die node and the port, charge times the chiplet's level); what the networks dissipate and the group's "
         "other lines' drivers (vmnb) draw are not the slice's")
    agree = model.compare_with_lane(bus, lane.whole_run(), result, lane_codes)
    for name, value in agree.items():
        say(name, value)
    data, info = pairs[0]
    n = info["n_checked"]
    measure.plot_eye(data["time"], data["v(xdut.xrx.d)"], measure.UI, result["t_eye_from_ns"] * 1e-9,
                     result["t_eye_to_ns"] * 1e-9, vdd_rx / 2, setup.folder / "eye.png",
                     f"flop input, corner {setup.corner}, checked bits 0-{n - 1} (transistors)")
    ripple_run = ripple_job.result() if ripple_job is not None else None
    pool.shutdown(wait=True)
    if ripple_run is not None:
        done, error = ripple_run
        if done is None:
            say("ripple_ran", 0)
            note(f"the ripple lane failed: {error}")
        else:
            folder, info, retries = done
            say("ripple_ran", 1)
            say("ripple_retries", retries)
            try:
                rdata = waves.read_wrdata(folder / "lane.dat", info["probes"])
                r = lane.measure_segments([(rdata, info)], vdd_rx, c_line, bump_threshold=threshold)
            except (RuntimeError, ValueError) as error:
                say("ripple_measured", 0)
                note(f"the ripple lane's record could not be measured: {error}")
            else:
                say("ripple_measured", 1)
                say_ripple(r, budget_eye, ngspice.CPU_S.get(str(folder / "lane.sp"), math.nan))
    return budget_eye


def starts_part(setup):
    """Bench `starts`: every operating point that the benches start from, at this place alone (benches/starts.py,
    with the lane's segments at this corner); exits 1 when one failed."""
    import starts  # benches/starts.py, beside this script
    failed = starts.run(setup, LANE_SEGMENTS_CORNER.get(setup.corner, LANE_SEGMENTS), say=lambda text: print(text, flush=True))
    if failed:
        raise SystemExit(1)


def fits_part(setup):
    """Bench `fits`: the block simulations alone, at this place, with every fit's figures and whether it held
    (blocks.block_params with its checks gathered, not raised on); exits 1 when a fit did not hold or a path does
    not follow its input."""
    checks = blocks.FitChecks(say=lambda text: print(text, flush=True))
    params, figures = blocks.block_params(setup, say=lambda text: print(text, flush=True), checks=checks,
                                          supply=True)
    for name, value in figures.items():
        say(name, value)
    failed = checks.summary()
    if not failed:  # the model's parameters at this place (written only where every fit held)
        params.to_json(setup.folder / "params.json")
    say("cpu_bench_s", cpu_now())
    if failed:
        for line in failed:
            print(f"# ERROR {line}", file=sys.stderr, flush=True)
        raise SystemExit(1)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane", "starts", "fits"):
        raise SystemExit("usage: benches/link.py model|lane|starts|fits")
    setup = ngspice.Setup.from_environment()
    if sys.argv[1] == "starts":
        return starts_part(setup)
    if sys.argv[1] == "fits":
        return fits_part(setup)
    if sys.argv[1] == "lane":
        slots.PRIORITY = "high"  # the sign-off's longest chain: its runs take freed slots first (halswing.sim.slots)
    params, codes, bus, trained = model_part(setup, with_bus_figures=sys.argv[1] == "model")
    if sys.argv[1] == "lane":
        budget_eye = lane_part(setup, params, codes, bus)
        t0 = cpu_now()
        with slots.slot():  # the budget's eyes after the lane (the sign-off's longest chain runs first)
            budget_figures(params, codes, eye=budget_eye)
        say("cpu_budget_figures_s", cpu_now() - t0)
    say("training_trained", int(trained))
    say("cpu_bench_s", cpu_now())  # this script and every child process it ran (simulators, the training)


if __name__ == "__main__":
    try:
        main()
    except blocks.FitFailed as error:
        # Each fit that did not hold, one line each (the checks' lines '# fit NAME: FAILED: ...' above say the same).
        for line in str(error).split(" | "):
            print(f"# ERROR {line}", file=sys.stderr, flush=True)
        print("# ERROR the model's block fits did not hold: the bench stops (no model on them)", file=sys.stderr)
        sys.exit(1)
    except (RuntimeError, ValueError) as error:
        print(f"# ERROR link failed: {error}", file=sys.stderr)
        sys.exit(1)
