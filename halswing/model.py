"""The link's model: the analog side of the 16-bit bus, from block figures that ngspice measures at one corner.

Everything here is the model (Python), not transistors; its inputs, Params, come from block simulations at a corner
(halswing/blocks.py) or from a typed-in case (tests/cases/params_tt.json).

The line at the receiver bump (volts), for a line sending bits b_k in windows [t_k, t_k + UI):

    v(t) = L + A (b_base - 1/2) + A sum_k d_k g_dir(k)(t - t_k)                       victim
             + sum_nbr [ X (bn_base - 1/2) + sum_k dn_k x_s(t - t_k) + sum_k |dn_k| x_c(t - t_k) ]   crosstalk

  L            the settled level at the transmitter code (tx_level_v, plus the line's mismatch offset), reached with
               the time constant level_tau_ns after a code change; the block simulations' level copies (PRBS7, both
               neighbours driven) give codes 0, 2, 4 to 10 and 12, and codes 1, 3, 11 are interpolated between the
               codes either side (not simulated; 60 to 200 mV from any threshold at tt). The clock line's level
               (tx_clock_level_v, the clock pattern) is simulated at code 6 (its pair) and at the code of its copy
               (blocks.clock_copy_code: just below the clock receiver's threshold, where the clock's transmitter
               trains; 6 or 7 in the runs of docs/notes-model.md), and at the other codes is the data's level moved
               by the two lines' difference at the nearer of those two (not simulated there);
  d_k          b_k - b_(k-1) (+1 rising, -1 falling); g_rise, g_fall the victim's edge responses at the bump, each
               scaled to end at 1, from where bit k's serialiser window opens (the edge run drives the victim through
               tx_slice as the lane does); A the mean of their end values (edge_rise_v[-1] and -edge_fall_v[-1]);
               b_base the bit before the oldest transition still inside the response window;
  t_k          bit k's window plus its serialiser shift (mux_shifts, 0 or negative): tx_mux4's output, which fires
               tx_driver at its mid-swing, is a ramp between its rails of tx_mux_rise_ps / tx_mux_fall_ps; where that
               is over a UI (129 to 145 ps at the six places of the range) an edge after a short run leaves
               early, by up to 19 ps after a lone bit at ss with doubled wires (blocks.fit_tx_mux). The clock line's
               replica serialiser toggles every UI: each of its edges leaves (ramp - UI) / 2 early
               (clock_mux_shift, the mean of the two ramps);
  x_s, x_c     the symmetric part (rise - fall)/2 and the common part (rise + fall)/2 minus its end value of a
               neighbour's crosstalk responses at the victim's bump; X = x_s(end), the part that stays.
Beyond the recorded window (1 ns in the block runs) the responses hold their last values (the slow return of a
coupled step is not modelled; it is conservative). The level's own settling (level_tau_ns) is modelled apart.
Neighbours always send PRBS7 (each its own fixed phase); data lines sit side by side 0..15 with a driven PRBS guard
line beyond 0 and beyond 15, and each clock runs between two driven PRBS guard lines (as in the lane).

The receiver's front end (rx_amp, rx_restore, rx_clkbuf to the flop input d) as one high-gain stage of finite
speed: after the bump crosses the threshold theta (rx_threshold_v at the receiver's code plus the line's offset) at
t_c, its output charges at a rate set by the overdrive, and d switches at

    t_d = t_c + D_int + D_fix,   D_int: the first instant where  int_{t_c}^{t_c + D_int} (+-(v(t) - theta)) dt = Q

(+ for a rising, - for a falling edge; Q = fe_charge_rise_v_ps or fe_charge_fall_v_ps, D_fix = fe_fixed_rise_ps or
fe_fixed_fall_ps, fitted in the block simulations' edge run to the flop-input edges of three front ends at codes
rx-2, rx, rx+2 on one bump: blocks.fit_front_end). For a ramp of slope k through theta, D_int = sqrt(2 Q / k): an
edge with little overdrive (a lone bit after a run, a level near the threshold) comes later, so the flop-input eye
is narrower than the bump's by the spread of these delays over the pattern. A crossing that turns back before the
integral reaches Q gives no edge (front_end_edges). Params without a charge (Q = 0: typed-in params sets such as
tests/cases/params_tt.json) take the constant delays fe_delay_rise_ps / fe_delay_fall_ps; the block simulations
always give both charges (a fit that does not hold stops the bench: halswing.blocks' checks), or mark the path
stuck (below). Bus.send decides from the
bump at t - d_rise and t - d_fall with d_rise, d_fall the front end's mean delays over PRBS7 at the line's level and
threshold (front_end_delays), each less the flop's flip offset of its direction (decision_delays: the vernier
finds that a falling d edge is still taken some ps later than a rising one, flop_flip_rise_ps against
flop_flip_fall_ps, by the delay of the flop's local inverter that makes db):
    d(t) = [v(t - d_rise) > theta] AND [v(t - d_fall) > theta]   if d_rise >= d_fall   (OR otherwise).
The clock line is the same waveform with the clock pattern (1010..., edges in the middle of the data windows) at the
clock's codes. Its receiver (rx_clock: the replica rx_amp, rx_restore, rx_clkbuf to ck and ckb at the flops) is a
front end of the data's form with figures of its own (clock_front_end_edges): after the clock bump crosses the clock
receiver's threshold at t_c, an output switches at

    t_c + D_int + D_fix,   int_{t_c}^{t_c + D_int} (+-(v(t) - theta_c)) dt = Q

ck rising on an upward crossing (clk_charge_rise_v_ps, clk_fixed_rise_ps), ckb rising on a downward one
(clk_charge_fall_v_ps, clk_fixed_fall_ps) and ck falling on a downward one (clk_charge_ckfall_v_ps,
clk_fixed_ckfall_ps), fitted (blocks.fit_clock_front_end) to the ck and ckb edges of three rx_clock copies at clock
receiver codes c-2, c, c+2 (c where the clock receiver's reference sweep turns) on the clock line's copy, each
with the group's clock load. So a clock level near its threshold gives a small
overdrive one way: at a threshold above the clock line's level ck rises later and falls earlier, and its high time
shrinks; a clock line that never crosses, or whose crossing turns back before Q, gives no edge. ck's rising edge
(the flop of the even bits) and ckb's (the odd bits), each on the clock pattern without crosstalk
(clock_front_end_delays), plus the flop's flip offset (flop_flip_ps), are the instants the flops decide
(clock_front_end_phases). The clock line's crosstalk moves each of them by the neighbours' voltage at the crossing
over the voltage that moves that edge by one ps (the front end's, from a level offset of -+1 mV: larger than the
bump's slope alone makes it), in the long runs per bit and in the statistical eye as a timing spread; ck's high time
with the crosstalk itself through the front end is clock_high_times. Params without the clock's charges (0: typed-in
params sets) take the constant delays clk_delay_rise_ps (ck) and clk_delay_fall_ps (ckb) after the bump's crossings
(clock_crossings), and the bump's slopes; the block simulations never give those in place of a clock fit that
failed (the bench stops).
A path that the block simulations found not following its input (Params.stuck_paths: the flop input, the clock
path, the clock's front end, the flop's clock; halswing.blocks) is a circuit result: the model then decides nothing
(clock_phases gives no clock, so the flops hold their bit; no eye, no front-end delays, no ck high time), so that
every row of the model fails on it. Noise: a Gaussian of rx_noise_mv_rms added to v at each decision
(input-referred); jitter: a Gaussian of clock_jitter_ps_rms on each decision instant. A clock line that never
crosses its threshold gives no clock: the flops hold their last bit.

The statistical eye (Bus.stat_eye) takes the same waveform at 1e-12: the victim's bits n-5 .. n+1 enumerated
exactly, older victim bits (mean edge shape) and every neighbour bit as independent equiprobable cursors (a
neighbour's common part counted at each transition with probability 1/2), the noise and jitter as Gaussians, and the
clock line's own crosstalk as a timing spread through its edge slope. The eye width is the widest span of bump
instants with a BER under 1e-12 at both decision phases, less the flop's aperture (the larger direction's setup +
hold about its own flip: flop_aperture_ps, or setup + hold over both directions where a Params has no per-direction
flips) and the spread of the delays from bump crossing to decision (the front end's delay less its direction's
flip offset; highest less lowest, both edge directions, over PRBS7 at the line's level and threshold:
front_end_spread; with constant delays and no per-direction flips |d_rise - d_fall|), taken whole: an upper bound,
as if the latest bump crossing also took the longest delay. Not modelled: the front end's delays under noise (its
spread is taken on the noise-free waveform), and in the eye above any noise but the receiver's input-referred .noise.
The budget between two chiplets (Budget, budget_terms, eye_under_offset, stat_eye_budget, supply_tolerated) is a
second statistical eye of its own: each chiplet's supply ripple bounded (stated: a sine of 14 mV peak on each, at the
worst frequency of a sweep over 10 MHz to 1 GHz and the two chiplets' worst relative phase), carried to the decision
through the supply sensitivities that the block simulations measure at the corner (Params.supply_sens: the
receiver's threshold on its own supply against frequency, the transmitter's level through the level's low pass
against the threshold that follows the transmitter's vmid forwarded through the reference's low pass, the paths'
delays with the forwarded clock cancelling what moves alike, each clock edge's move per volt) as a bounded offset V
of the decision's threshold and T of its instant. The eye is Bus.stat_eye with the Gaussian parts only (the
receiver's own noise; its own jitter and sqrt(2) times the bench clock source's 0.5 ps rms) at the threshold moved by
+V and by -V, an instant kept where the BER is under 1e-12 at both, less 2 T (Budget's text gives the equations).
The budget's first form, the supply as Gaussian noise of 10 mV rms on each chiplet added in quadrature
(GaussBudget, budget_terms_gauss, stat_eye_budget_gauss), is kept beside it.
The block runs' fe_shift (edge move per mV of threshold) is printed, not used: the charge model gives that move
itself.

Mismatch: a threshold offset of mismatch_sigma_mv_1fin / sqrt(fins) on each device, drawn per line from a fixed
seed; the receiver's threshold moves by the fin-weighted mean of its input devices' offsets (those on at the code; n
up, p down, as an inverter's trip point), the transmitter's level by the fin-weighted mean over its pad devices.
Line 0 and clock 16 draw none.
"""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

UI_PS = 125.0  # 8 Gb/s
STUCK_PATHS = ("front_end", "clock_path", "clock_front_end", "flop_clock", "clock_spine")  # halswing.blocks' names
N_CODES = 13
N_DATA = 16
CLOCKS = (16, 17)
# The data lines' columns in their group (halswing.floorplan.DATA_COLUMNS): line 8g + i sits in column
# DATA_COLUMNS[i] of group g's nine (the clock's, 4, in the middle), line 0 (the transistor lane's data bit) in the
# far column 0. Each column's flops take their clock at that column's tap of the group's clock spine.
DATA_COLUMNS = (0, 1, 2, 3, 5, 6, 7, 8)
SPINE_COLUMNS = 9
CLOCK_COLUMN = 4
SPINE_LIMIT_PS = 100.0  # a spine delay beyond this (most of a UI) is a garbled figure
BER_TARGET = 1e-12
PRBS7_STATE = 0x7F
FE_LEVEL_STEP_V = 0.5e-3  # front_end_delays memoises its delays per level on this grid


def prbs7(n, state=PRBS7_STATE):
    """n bits of PRBS7 (x^7 + x^6 + 1) from `state`, the same sequence as halswing.measure.prbs7."""
    from .measure import prbs7 as _prbs7
    return _prbs7(n, state)


# ------------------------------------------------------------------------------------------------------------------
# Parameters


@dataclass
class Params:
    """Block figures at one corner, each field's unit in its name (v, mv, ps, ns) or in its comment."""

    note: str = ""                       # where the figures come from (runs, transistors or typed in)
    corner: str = "tt"
    vdd_v: float = 0.7
    ui_ps: float = UI_PS
    vmid_v: float = 0.35                 # the resistor string's vmid: the line in reference mode
    rx_threshold_v: list = field(default_factory=list)        # 13: data receiver's threshold per code 0..12
    rx_clock_threshold_v: list = field(default_factory=list)  # 13: the clock's replica receiver, per code
    tx_level_v: list = field(default_factory=list)            # 13: data line's settled level at the bump, PRBS7
    tx_clock_level_v: list = field(default_factory=list)      # 13: clock line's settled level, clock pattern
    level_tau_ns: float = 10.0           # time constant of the level after a code change
    edge_dt_ps: float = 1.0              # sample step of the responses below, from the transmitter's edge at t = 0
    edge_rise_v: list = field(default_factory=list)   # victim's bump voltage change after a rising edge (V)
    edge_fall_v: list = field(default_factory=list)   # after a falling edge (V, goes negative)
    xtalk_a_rise_v: list = field(default_factory=list)  # victim's bump change after neighbour a rises (V)
    xtalk_a_fall_v: list = field(default_factory=list)  # after neighbour a falls
    xtalk_b_rise_v: list = field(default_factory=list)  # after neighbour b rises
    xtalk_b_fall_v: list = field(default_factory=list)  # after neighbour b falls
    fe_delay_rise_ps: float = 60.0       # bump crossing at the threshold (upward) to the flop input's rising vdd/2
    fe_delay_fall_ps: float = 60.0       # downward crossing to the flop input's falling vdd/2
    fe_edge_ps: float = 20.0             # the flop input's 10-90 % transition time (for its waveform in comparisons)
    fe_shift_rise_ps_per_mv: float = 0.0  # measured move of the flop input's rising edge per mV of threshold offset
    fe_shift_fall_ps_per_mv: float = 0.0  # the same for the falling edge (printed against the model's; not used)
    fe_charge_rise_v_ps: float = 0.0     # front end's overdrive integral (V*ps) from the upward crossing to its
                                         # flop-input edge (see front_end_edges); 0: the constant fe_delay_rise_ps
    fe_charge_fall_v_ps: float = 0.0     # the same for downward crossings
    fe_fixed_rise_ps: float = 0.0        # the front end's fixed delay after the integral is reached (rising)
    fe_fixed_fall_ps: float = 0.0        # (falling)
    clk_delay_rise_ps: float = 60.0      # clock bump crossing upward to ck rising at the flops
    clk_delay_fall_ps: float = 60.0      # clock bump crossing downward to ckb rising at the flops
    clk_charge_rise_v_ps: float = 0.0    # the clock's front end (rx_clock to the flops, clock_front_end_edges): the
                                         # overdrive integral (V*ps) from the clock bump's upward crossing to ck
                                         # rising; 0: the constant clk_delay_rise_ps and clk_delay_fall_ps
    clk_fixed_rise_ps: float = 0.0       # its fixed delay after the integral is reached (ck rising)
    clk_charge_fall_v_ps: float = 0.0    # from the downward crossing to ckb rising (the odd bits' flops)
    clk_fixed_fall_ps: float = 0.0
    clk_charge_ckfall_v_ps: float = 0.0  # from the downward crossing to ck falling (ck's high time)
    clk_fixed_ckfall_ps: float = 0.0
    tx_mux_rise_ps: float = 0.0          # the serialiser's output (tx_mux4's y, which fires tx_driver): its rail to
    tx_mux_fall_ps: float = 0.0          # rail rise and fall times as ramps (mux_shifts, clock_mux_shift); 0: at its
                                         # rail within a UI, every edge leaves at the time of an isolated one
    flop_setup_ps: float = 1.0           # the half-window kept before the decision instant (half of one window:
    flop_hold_ps: float = 12.0           # equal to flop_setup_ps by construction, blocks.measure_aperture)
    flop_flip_ps: float = 5.0            # data - ck offset at which the captured bit flips (the decision instant)
    flop_flip_rise_ps: float | None = None  # the same for a rising data edge alone (None: flop_flip_ps)
    flop_flip_fall_ps: float | None = None  # for a falling data edge alone (None: flop_flip_ps)
    flop_aperture_ps: float | None = None   # the larger of the two directions' setup + hold, each about its own
                                            # flip (None: flop_setup_ps + flop_hold_ps, the window over both)
    rx_noise_mv_rms: float = 1.0         # receiver's input-referred noise (rms, mV)
    clock_jitter_ps_rms: float = 1.0     # clock path's random jitter at the flops (rms, ps)
    mismatch_sigma_mv_1fin: float = 15.0  # threshold offset sigma of a one-fin device (mV)
    rx_fins_n_main: int = 7              # rx_amp input devices always on (n, fins)
    rx_fins_p_main: int = 10             # (p, fins)
    rx_fins_n_legs: list = field(default_factory=lambda: [4, 3, 3, 2, 2, 1])  # input device of n leg c0..c5
    rx_fins_p_legs: list = field(default_factory=lambda: [1, 2, 2, 3, 3, 4])  # input device of p leg c6..c11
    tx_fins_n_pad: list = field(default_factory=list)   # tx_drive's n devices on the pad (fins each)
    tx_fins_p_pad: list = field(default_factory=list)   # tx_drive's p devices on the pad (fins each)
    stuck_paths: list = field(default_factory=list)     # paths of the slice that the block simulations found not
                                                        # following their inputs (STUCK_PATHS): the model then
                                                        # decides nothing (no clock at the flops: no eye, no bits)
    spine_ck_ps: list = field(default_factory=list)     # 9: ck's rising edge at each column's tap of the group's
                                                        # clock spine (columns 0..8; column 4, the clock's, the
                                                        # spine's root) after ck's edge with the group's load lumped
                                                        # at the root, the form of the clock front end's copies
                                                        # (blocks.spine_params); [] in typed-in sets without a
                                                        # spine (every line at the lumped clock's instants)
    spine_ckb_ps: list = field(default_factory=list)    # 9: the same for ckb
    supply_sens: dict = field(default_factory=dict)     # the supply sensitivities of the block simulations
                                                        # (SUPPLY_SENS_KEYS; blocks.supply_sensitivities), which
                                                        # the budget (Budget) takes; {} in typed-in params sets
    extra: dict = field(default_factory=dict)           # further figures of the block runs (printed, not used)

    def check(self):
        """Raises ValueError on a garbled set: wrong lengths, non-finite values, responses too short."""
        for name in ("rx_threshold_v", "rx_clock_threshold_v", "tx_level_v", "tx_clock_level_v"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (N_CODES,) or not np.all(np.isfinite(values)):
                raise ValueError(f"Params.{name}: need {N_CODES} finite values, got {values.shape}")
        n = len(self.edge_rise_v)
        if n < 4 * self.ui_ps / self.edge_dt_ps:
            raise ValueError(f"Params.edge_rise_v: {n} samples is under 4 UI")
        for name in ("edge_fall_v", "xtalk_a_rise_v", "xtalk_a_fall_v", "xtalk_b_rise_v", "xtalk_b_fall_v"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (n,) or not np.all(np.isfinite(values)):
                raise ValueError(f"Params.{name}: need {n} finite samples like edge_rise_v, got {values.shape}")
        if not self.edge_rise_v[-1] > 0 > self.edge_fall_v[-1]:
            raise ValueError("Params: edge_rise_v must end above 0 and edge_fall_v below 0")
        for name in ("level_tau_ns", "edge_dt_ps", "ui_ps", "vdd_v"):
            if not getattr(self, name) > 0:
                raise ValueError(f"Params.{name} must be positive")
        for name in ("rx_noise_mv_rms", "clock_jitter_ps_rms", "flop_setup_ps", "flop_hold_ps"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"Params.{name} is not finite")
        if self.rx_noise_mv_rms < 0 or self.clock_jitter_ps_rms < 0:
            raise ValueError("Params: noise and jitter must be zero or positive")
        for name in ("flop_flip_rise_ps", "flop_flip_fall_ps", "flop_aperture_ps"):
            value = getattr(self, name)
            if value is not None and not (isinstance(value, (int, float)) and np.isfinite(value)):
                raise ValueError(f"Params.{name} is {value!r}: a finite number or None")
        if (self.flop_flip_rise_ps is None) != (self.flop_flip_fall_ps is None):
            raise ValueError("Params: flop_flip_rise_ps and flop_flip_fall_ps come as a pair")
        if self.flop_aperture_ps is not None and self.flop_aperture_ps < 0:
            raise ValueError("Params.flop_aperture_ps must be zero or positive")
        self._check_clock_front_end()
        for name in ("tx_mux_rise_ps", "tx_mux_fall_ps"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise ValueError(f"Params.{name} is {value!r}: a finite number, zero or positive")
        charges = [self.fe_charge_rise_v_ps, self.fe_charge_fall_v_ps]
        if not all(isinstance(q, (int, float)) and np.isfinite(q) and q >= 0 for q in charges):
            raise ValueError(f"Params.fe_charge_*_v_ps are {charges}: finite numbers, zero or positive")
        if (charges[0] > 0) != (charges[1] > 0):
            raise ValueError("Params: the front end's charges fe_charge_*_v_ps are both positive or both zero")
        if not isinstance(self.stuck_paths, list) or any(x not in STUCK_PATHS for x in self.stuck_paths):
            raise ValueError(f"Params.stuck_paths is {self.stuck_paths!r}: a list of {', '.join(STUCK_PATHS)}")
        self._check_spine()
        if self.supply_sens:  # a params.json written before the forwarded reference loads; the budget asks for it
            check_supply_sens(self.supply_sens, complete=False)
        return self

    def _check_spine(self):
        """spine_ck_ps and spine_ckb_ps: both empty (no spine) or both SPINE_COLUMNS finite values within
        SPINE_LIMIT_PS, no tap's ahead of the root's (column 4's) by more than 1 ps."""
        lists = [self.spine_ck_ps, self.spine_ckb_ps]
        if not isinstance(lists[0], list) or not isinstance(lists[1], list):
            raise ValueError("Params.spine_ck_ps and spine_ckb_ps must be lists")
        if not lists[0] and not lists[1]:
            return
        for name, values in zip(("spine_ck_ps", "spine_ckb_ps"), lists):
            if len(values) != SPINE_COLUMNS or any(isinstance(x, bool) or not isinstance(x, (int, float))
                                                   or not np.isfinite(x) or abs(x) > SPINE_LIMIT_PS for x in values):
                raise ValueError(f"Params.{name} is {values!r}: need {SPINE_COLUMNS} finite delays (ps) within "
                                 f"{SPINE_LIMIT_PS:g} ps, columns 0..8")
            if min(values) < values[CLOCK_COLUMN] - 1.0:
                raise ValueError(f"Params.{name}: a tap's edge ahead of the root's (column {CLOCK_COLUMN})")

    def spine_delay_ps(self, line):
        """(ck, ckb): the delays (ps) of data line `line`'s clock at its column's tap (DATA_COLUMNS) after the
        clock front end's instants (the group's load lumped at the root); (0, 0) without a spine."""
        if not (isinstance(line, (int, np.integer)) and 0 <= line < N_DATA):
            raise ValueError(f"spine_delay_ps: line {line!r} is not a data line 0..15")
        if not self.spine_ck_ps:
            return 0.0, 0.0
        col = DATA_COLUMNS[line % 8]
        return float(self.spine_ck_ps[col]), float(self.spine_ckb_ps[col])

    def decides(self):
        """False when a path of the slice does not follow its input (stuck_paths): the flops get no clock."""
        return not self.stuck_paths

    CLOCK_FE_FIELDS = ("clk_charge_rise_v_ps", "clk_fixed_rise_ps", "clk_charge_fall_v_ps", "clk_fixed_fall_ps",
                       "clk_charge_ckfall_v_ps", "clk_fixed_ckfall_ps")

    def _check_clock_front_end(self):
        """The clock front end's figures: finite, zero or positive, and either all three charges positive or all
        zero (the constant delays)."""
        for name in self.CLOCK_FE_FIELDS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise ValueError(f"Params.{name} is {value!r}: a finite number, zero or positive")
        charges = [getattr(self, n) > 0 for n in self.CLOCK_FE_FIELDS[::2]]
        if any(charges) and not all(charges):
            raise ValueError("Params: the clock's charges clk_charge_*_v_ps are all positive or all zero")

    def clock_front_end(self):
        """True when the clock's edges take the finite-speed front end (clock_front_end_edges)."""
        return self.clk_charge_rise_v_ps > 0

    def flip_offsets(self):
        """(rising, falling): how much later than flop_flip_ps (the decision instant of clock_phases) a data edge of
        each direction may reach the flop input and still be taken (ps); (0, 0) without per-direction flips."""
        if self.flop_flip_rise_ps is None:
            return 0.0, 0.0
        return self.flop_flip_rise_ps - self.flop_flip_ps, self.flop_flip_fall_ps - self.flop_flip_ps

    def aperture(self):
        """The flop's aperture that the statistical eye loses (ps): see flop_aperture_ps."""
        return self.flop_setup_ps + self.flop_hold_ps if self.flop_aperture_ps is None else self.flop_aperture_ps

    def to_json(self, path=None):
        text = json.dumps(dataclasses.asdict(self), indent=1)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_dict(cls, data):
        names = {f.name for f in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"Params: unknown fields {sorted(unknown)}")
        return cls(**data).check()

    @classmethod
    def from_json(cls, path):
        text = Path(path).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a JSON object")
        return cls.from_dict(data)


# ------------------------------------------------------------------------------------------------------------------
# The noise and jitter budget between two chiplets

SUPPLY_SENS_SCALARS = ("rx_threshold_mv_per_mv", "rx_clock_threshold_mv_per_mv", "tx_vmid_mv_per_mv",
                       "tx_level_mv_per_mv", "data_rise_ps_per_mv", "data_fall_ps_per_mv", "ck_rise_ps_per_mv",
                       "ckb_rise_ps_per_mv", "data_rise_delay_ps", "data_fall_delay_ps", "ck_rise_delay_ps",
                       "ckb_rise_delay_ps", "ref_tau_ns", "rx_ref_follow")
SUPPLY_SENS_CURVES = ("rx_threshold_ac_hz", "rx_threshold_ac_mv_per_mv")
SUPPLY_SENS_KEYS = SUPPLY_SENS_SCALARS + SUPPLY_SENS_CURVES
# The forwarded reference's (spice/rx_vref.sp): the time constant from the transmitter's vmid to the receivers' vref
# (ns: the low pass, the string's tap and the line) and the receiver threshold's move a mV of vref (mV/mV). A
# params.json written before them has neither: Params.check lets both be absent (check_supply_sens complete=False),
# every budget asks for both (complete=True).
SUPPLY_SENS_REF = ("ref_tau_ns", "rx_ref_follow")
BUDGET_ROW_UI = 0.3  # the width a row of the budget's eye would ask (the specification's eye width): its margin


def check_supply_sens(sens, complete=True):
    """Raises ValueError unless `sens` holds every SUPPLY_SENS_KEYS (with complete=False the SUPPLY_SENS_REF keys
    may be absent: a params.json written before the forwarded reference) and no other: finite numbers, ref_tau_ns
    zero or more, and the threshold's AC move as two equal-length lists (at least two points, frequencies rising,
    moves zero or more)."""
    if not isinstance(sens, dict):
        raise ValueError(f"supply_sens is {type(sens).__name__}, not a dict")
    need = SUPPLY_SENS_KEYS if complete else tuple(k for k in SUPPLY_SENS_KEYS if k not in SUPPLY_SENS_REF)
    missing = [k for k in need if k not in sens]
    if missing:
        raise ValueError(f"supply_sens: missing {missing}")
    unknown = sorted(set(sens) - set(SUPPLY_SENS_KEYS))
    if unknown:
        raise ValueError(f"supply_sens: unknown {unknown}")
    for k in SUPPLY_SENS_SCALARS:
        if k not in sens:
            continue
        v = sens[k]
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not math.isfinite(v):
            raise ValueError(f"supply_sens.{k} is {v!r}, not a finite number")
    if sens.get("ref_tau_ns", 0.0) < 0:
        raise ValueError(f"supply_sens.ref_tau_ns is {sens['ref_tau_ns']!r}: zero or more")
    f = np.asarray(sens["rx_threshold_ac_hz"], dtype=float)
    a = np.asarray(sens["rx_threshold_ac_mv_per_mv"], dtype=float)
    if f.ndim != 1 or f.shape != a.shape or len(f) < 2 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(a))):
        raise ValueError("supply_sens: the threshold's AC move needs two finite lists of equal length")
    if not np.all(np.diff(f) > 0) or f[0] <= 0 or np.any(a < 0):
        raise ValueError("supply_sens: the AC frequencies must rise from above 0 and the moves be zero or more")


def _budget_sens(p: Params):
    """The Params' supply sensitivities, every key of them (check_supply_sens complete): ValueError when the Params
    carry none (a typed-in set, or fit_supply did not hold) or lack one."""
    if not p.supply_sens:
        raise ValueError("the budget: the Params carry no supply sensitivities (supply_sens)")
    check_supply_sens(p.supply_sens, complete=True)
    return p.supply_sens


@dataclass
class Budget:
    """The budget between two chiplets with a bounded supply ripple (stat_eye_budget), beside the receiver's own noise.

    Stated, not simulated (the project's aims for two chiplets on supplies of their own):
      supply_tx_mv_peak, supply_rx_mv_peak  each chiplet's supply ripple: a sine of this peak (14 mV: 2 % of 0.7 V,
                                           leaving 3 % of the specification's +-5 % to the DC set point; the DC
                                           offset between the chiplets is the training's), at the worst frequency of
                                           band_lo_hz..band_hi_hz (10 MHz to 1 GHz: below, the supplies'
                                           regulation; above, the dies' own decoupling), swept over
                                           band_points log-spaced points inside the band and its two ends
                                           (frequencies), the two chiplets' at one frequency and their worst
                                           relative phase: their terms add in magnitude
      source_jitter_ps_rms                 the random jitter of the bench's clock source, Gaussian, on each edge its
                                           own draw: the data's edges (from the quarter-rate phases) and the
                                           forwarded clock's (from the 4 GHz clock) are different edges, so that the
                                           forwarded clock cancels none of it, and the flop sees sqrt(2) times it
    From the block simulations at the corner (Params; docs/notes-model.md, "The budget"): the receiver's own noise and
    the clock path's own jitter (rx_noise_mv_rms, clock_jitter_ps_rms: Gaussian), and the supply sensitivities
    (Params.supply_sens, blocks.supply_sensitivities) that budget_terms carries to the decision at a frequency f as
    a bounded voltage V(f) (mV peak, on the decision's threshold against the line) and a bounded time T(f) (ps peak,
    on the decision instant against the data):
      V = A_rx S_th(f) + A_tx |S_lev H_lev(f) - k_ref S_ref H_ref(f)|
        S_th(f)  rx_amp's threshold a mV of its own supply (AC, rx_threshold_ac_*: its magnitude; its phase is not
                 measured, so that it adds in magnitude to the transmitter's term, as the worst phase would)
        S_lev    the transmitter's settled level a mV of its supply (tx_level_mv_per_mv, DC), through H_lev, a
                 first-order low pass of level_tau_ns (the level follows the supply as it follows a code change)
        S_ref    the transmitter's vmid a mV of its supply (tx_vmid_mv_per_mv), forwarded to the receivers' vref
                 through H_ref, a first-order low pass of ref_tau_ns, and k_ref = rx_ref_follow the threshold's
                 move a mV of vref: the threshold follows the transmitter's supply as the line's level does
      T = A_rx S_th,c(f) / |k_c| + A_rx |S_d - S_c exp(-j 2 pi f dt)| + A_tx |S_lev H_lev - k_ref S_ref H_ref| / |k_c|
        the clock replica's threshold (S_th,c = S_th(f) rx_clock_threshold_mv_per_mv / rx_threshold_mv_per_mv) over
        the clock edge's move per volt k_c (slope_up for ck, slope_down for ckb: Bus.clock_phases at the trained
        clock codes); the data's and the clock's path delays a mV of the receiver's supply (S_d data_rise or
        data_fall_ps_per_mv, S_c ck_rise or ckb_rise_ps_per_mv, DC), of which the forwarded clock cancels what the
        supply's sine moves alike over the lag dt = UI/2 + |D_d - D_c| between the two edges' passages (the means
        of the *_delay_ps); the clock line's level against the clock receiver's threshold, both on the transmitter's
        supply, over the slope. Each a magnitude, added (the worst phases); T at the worst of the data's two edge
        directions and the clock's two phases.
    The eye (stat_eye_budget): Bus.stat_eye with the Gaussian parts (rx_noise_mv_rms; clock_jitter_ps_rms and
    sqrt(2) source_jitter_ps_rms in quadrature) and its decision threshold moved by +V and by -V, an instant kept
    where the BER is under 1e-12 at both (eye_under_offset), the width less 2 T (the instants move by +-T). Not
    counted: the transmitter's delays against its supply (its data driver and the clock's replica driver on one
    supply, alike), the flop's own, the supply's effect on the swing, the ripple's harmonics."""

    supply_tx_mv_peak: float = 14.0
    supply_rx_mv_peak: float = 14.0
    band_lo_hz: float = 10e6
    band_hi_hz: float = 1e9
    band_points: int = 25
    source_jitter_ps_rms: float = 0.5

    def check(self):
        for name in ("supply_tx_mv_peak", "supply_rx_mv_peak", "source_jitter_ps_rms"):
            v = getattr(self, name)
            if isinstance(v, bool) or not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise ValueError(f"Budget.{name} is {v!r}: a finite number, zero or more")
        if not (0 < self.band_lo_hz < self.band_hi_hz and math.isfinite(self.band_hi_hz)):
            raise ValueError(f"Budget: the band {self.band_lo_hz} to {self.band_hi_hz} Hz is not a band")
        if isinstance(self.band_points, bool) or not isinstance(self.band_points, int) or self.band_points < 0:
            raise ValueError(f"Budget.band_points is {self.band_points!r}: an integer, zero or more")
        return self

    def frequencies(self):
        """The ripple's frequencies swept (Hz): band_points log-spaced inside the band and its two ends."""
        return np.geomspace(self.band_lo_hz, self.band_hi_hz, self.band_points + 2)

    def jitter_ps_rms(self, p: Params):
        """The Gaussian jitter at the flop: the clock path's own and sqrt(2) times the source's, in quadrature."""
        return math.sqrt(p.clock_jitter_ps_rms ** 2 + 2 * self.source_jitter_ps_rms ** 2)


def lowpass(tau_ns, f_hz):
    """A first-order low pass of time constant tau_ns at f_hz: 1 / (1 + j 2 pi f tau) (1 at tau = 0)."""
    if not tau_ns >= 0:
        raise ValueError(f"lowpass: tau {tau_ns} ns is not zero or more")
    return 1.0 / (1.0 + 2j * math.pi * f_hz * tau_ns * 1e-9)


def threshold_move(sens, f_hz):
    """rx_amp's threshold a mV of its own supply at f_hz (mV/mV): the AC curve (rx_threshold_ac_*) between its
    points linearly in log f. Raises ValueError outside the curve's points."""
    f = np.asarray(sens["rx_threshold_ac_hz"], float)
    a = np.asarray(sens["rx_threshold_ac_mv_per_mv"], float)
    if not f[0] * (1 - 1e-9) <= f_hz <= f[-1] * (1 + 1e-9):
        raise ValueError(f"the threshold's AC move runs {f[0]:.3g} to {f[-1]:.3g} Hz: none at {f_hz:.3g} Hz")
    return float(np.interp(math.log(f_hz), np.log(f), a))


def tx_difference(p: Params, f_hz):
    """The decision's move a mV of the transmitter's supply at f_hz (complex, mV/mV): the line's level through its
    low pass less the threshold that follows the forwarded vmid through the reference's,
    S_lev H_lev(f) - k_ref S_ref H_ref(f)."""
    s = p.supply_sens
    return (s["tx_level_mv_per_mv"] * lowpass(p.level_tau_ns, f_hz)
            - s["rx_ref_follow"] * s["tx_vmid_mv_per_mv"] * lowpass(s["ref_tau_ns"], f_hz))


def _delay_lag_ps(p: Params):
    """dt: a data edge at the eye's edge passes its path half a UI from the clock edge that samples it, plus the
    paths' delay difference."""
    s = p.supply_sens
    d_data = 0.5 * (s["data_rise_delay_ps"] + s["data_fall_delay_ps"])
    d_clock = 0.5 * (s["ck_rise_delay_ps"] + s["ckb_rise_delay_ps"])
    return 0.5 * p.ui_ps + abs(d_data - d_clock)


CLOCK_EDGES = (("ck", "slope_up", "ck_rise_ps_per_mv"), ("ckb", "slope_down", "ckb_rise_ps_per_mv"))


def _slope_mv_per_ps(phases, key):
    slope = phases[key] * 1e3  # mV/ps, signed: a threshold up by 1 mV moves this edge by 1 / slope ps
    if not (math.isfinite(slope) and slope != 0):
        raise ValueError(f"the budget: the clock edge's {key} is {phases[key]!r} V/ps")
    return slope


def budget_terms(p: Params, budget: Budget, phases, f_hz):
    """The bounded budget's terms for one group's clock (phases: Bus.clock_phases at its trained codes, with
    slope_up and slope_down, V/ps) with the ripple at f_hz (Budget's text gives the equations): {name: figure}
    (mV peak, ps peak, mV/mV, ps), with 'v_mv' the vertical term (v_rx_threshold_mv + v_tx_level_mv) and 't_ps' the
    timing term at the worst of the data's edge directions and the clock's phases ('t_worst': edge_phase; its
    parts t_clock_threshold_ps, t_rx_path_ps, t_tx_clock_level_ps). Raises ValueError when the Params carry no
    (or not every) supply sensitivity, there is no clock, or f_hz lies outside the threshold's AC curve."""
    budget.check()
    s = _budget_sens(p)
    if phases is None:
        raise ValueError("budget_terms: no clock at the flops")
    a_rx, a_tx = budget.supply_rx_mv_peak, budget.supply_tx_mv_peak
    out = {"f_hz": float(f_hz)}
    out["rx_threshold_mv_per_mv"] = th = threshold_move(s, f_hz)
    out["level_lowpass"] = abs(lowpass(p.level_tau_ns, f_hz))
    out["ref_lowpass"] = abs(lowpass(s["ref_tau_ns"], f_hz))
    out["tx_difference_mv_per_mv"] = tx = abs(tx_difference(p, f_hz))
    out["v_rx_threshold_mv"] = a_rx * th
    out["v_tx_level_mv"] = a_tx * tx
    out["v_mv"] = out["v_rx_threshold_mv"] + out["v_tx_level_mv"]
    out["delay_lag_ps"] = dt = _delay_lag_ps(p)
    lag = np.exp(-2j * math.pi * f_hz * dt * 1e-12)
    clock_th = th * s["rx_clock_threshold_mv_per_mv"] / s["rx_threshold_mv_per_mv"]  # mV/mV at f
    worst = None
    for phase, slope_key, own_key in CLOCK_EDGES:
        slope = _slope_mv_per_ps(phases, slope_key)
        out[f"clock_slope_{phase}_mv_per_ps"] = slope
        t_th = out[f"t_clock_threshold_{phase}_ps"] = a_rx * clock_th / abs(slope)
        t_tx = out[f"t_tx_clock_level_{phase}_ps"] = a_tx * tx / abs(slope)
        for edge in ("rise", "fall"):
            t_path = a_rx * abs(s[f"data_{edge}_ps_per_mv"] - s[own_key] * lag)
            out[f"t_rx_path_{edge}_{phase}_ps"] = t_path
            total = out[f"t_{edge}_{phase}_ps"] = t_th + t_path + t_tx
            if worst is None or total > worst[0]:
                worst = (total, f"{edge}_{phase}", t_th, t_path, t_tx)
    out["t_ps"], out["t_worst"] = worst[0], worst[1]
    out["t_clock_threshold_ps"], out["t_rx_path_ps"], out["t_tx_clock_level_ps"] = worst[2:]
    return out


def at_chiplet_supplies(p: Params, d_tx_mv, d_rx_mv):
    """The Params with each chiplet's supply held d_tx_mv, d_rx_mv (mV) off the corner's vdd at which the block
    simulations ran (vdd_tx - vdd, vdd_rx - vdd): a DC linearisation on the supply sensitivities those simulations
    measure at vdd -+ 20 mV (Params.supply_sens, DC figures), so that the model, and the training on it, sees the
    two chiplets apart. Each shift is a sensitivity times its chiplet's offset:
      the transmitter (d_tx): every data and clock line's settled level (tx_level_v, tx_clock_level_v) by
        tx_level_mv_per_mv, the string's vmid (vmid_v: the line in reference mode) by tx_vmid_mv_per_mv, and every
        receiver's threshold through the forwarded reference by rx_ref_follow times vmid's move;
      the receiver (d_rx): the data receivers' thresholds (rx_threshold_v) by rx_threshold_mv_per_mv, the clock
        replica's (rx_clock_threshold_v) by rx_clock_threshold_mv_per_mv, the data path's delays to the flops
        (fe_delay_*_ps, and fe_fixed_*_ps where the front end's charges take them) by data_rise and
        data_fall_ps_per_mv, the clock path's to ck rising (clk_delay_rise_ps, clk_fixed_rise_ps) by
        ck_rise_ps_per_mv and to ckb rising (clk_delay_fall_ps, clk_fixed_fall_ps) by ckb_rise_ps_per_mv, and ck
        falling (clk_fixed_ckfall_ps, not simulated apart) with ckb rising, its complement. A later edge is a
        larger delay: the sensitivities' signs are the simulations' (negative: a higher supply, a faster path).
    Not shifted: the line's edge and crosstalk responses (the swing's move with the supply is not measured), the
    transmitter's delays (its data driver and the clock's replica driver are on one supply and move alike, the
    budget's assumption), the noise, the flop's own timing. Every code's figure takes the same shift (the
    sensitivities are measured at one code). With both offsets 0 the Params are returned as they are; otherwise
    ValueError when they carry no (or not every) supply sensitivity or an offset is not a finite number."""
    for name, d in (("d_tx_mv", d_tx_mv), ("d_rx_mv", d_rx_mv)):
        if isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d):
            raise ValueError(f"at_chiplet_supplies: {name} is {d!r}, not a finite number")
    if d_tx_mv == 0 and d_rx_mv == 0:
        return p
    if not p.supply_sens:
        raise ValueError("at_chiplet_supplies: the Params carry no supply sensitivities (supply_sens)")
    check_supply_sens(p.supply_sens, complete=True)
    s = p.supply_sens
    level = 1e-3 * s["tx_level_mv_per_mv"] * d_tx_mv  # V
    vmid = 1e-3 * s["tx_vmid_mv_per_mv"] * d_tx_mv
    follow = s["rx_ref_follow"] * vmid
    th_data = 1e-3 * s["rx_threshold_mv_per_mv"] * d_rx_mv + follow
    th_clock = 1e-3 * s["rx_clock_threshold_mv_per_mv"] * d_rx_mv + follow
    shift = lambda values, dv: [float(v) + dv for v in values]
    d_rise, d_fall = s["data_rise_ps_per_mv"] * d_rx_mv, s["data_fall_ps_per_mv"] * d_rx_mv  # ps
    d_ck, d_ckb = s["ck_rise_ps_per_mv"] * d_rx_mv, s["ckb_rise_ps_per_mv"] * d_rx_mv
    # the fixed parts move only where the front end takes them (its charges positive; else they are 0 and unused)
    fe, ck = (1.0 if p.fe_charge_rise_v_ps > 0 else 0.0), (1.0 if p.clock_front_end() else 0.0)
    note = f"{p.note}; " if p.note else ""
    return dataclasses.replace(
        p, note=f"{note}at the chiplets' supplies vdd {d_tx_mv:+g} mV (transmitter), {d_rx_mv:+g} mV (receiver): "
                f"at_chiplet_supplies, DC linearisation on supply_sens",
        tx_level_v=shift(p.tx_level_v, level), tx_clock_level_v=shift(p.tx_clock_level_v, level),
        vmid_v=p.vmid_v + vmid,
        rx_threshold_v=shift(p.rx_threshold_v, th_data), rx_clock_threshold_v=shift(p.rx_clock_threshold_v, th_clock),
        fe_delay_rise_ps=p.fe_delay_rise_ps + d_rise, fe_delay_fall_ps=p.fe_delay_fall_ps + d_fall,
        fe_fixed_rise_ps=p.fe_fixed_rise_ps + fe * d_rise, fe_fixed_fall_ps=p.fe_fixed_fall_ps + fe * d_fall,
        clk_delay_rise_ps=p.clk_delay_rise_ps + d_ck, clk_fixed_rise_ps=p.clk_fixed_rise_ps + ck * d_ck,
        clk_delay_fall_ps=p.clk_delay_fall_ps + d_ckb, clk_fixed_fall_ps=p.clk_fixed_fall_ps + ck * d_ckb,
        clk_fixed_ckfall_ps=p.clk_fixed_ckfall_ps + ck * d_ckb).check()


def eye_under_offset(bus, line, tx_code, rx_code, v_mv):
    """The eye width (ps) of a data line at its codes under a bounded offset of its decision threshold: Bus.stat_eye
    (its Gaussian noise and jitter, its group's clock as set) with the threshold moved by +v_mv and by -v_mv (the
    decision's own threshold: the BER and the front end's delays at it), the instants kept where the BER is under
    1e-12 at both, less the flop's aperture and the front end's delay spread over both thresholds (the lowest to the
    highest, taken whole as Bus.stat_eye takes it). 0 with no clock or no edge through the front end; at v_mv = 0
    Bus.stat_eye's width."""
    if isinstance(v_mv, bool) or not (isinstance(v_mv, (int, float, np.floating)) and math.isfinite(v_mv) and v_mv >= 0):
        raise ValueError(f"eye_under_offset: the offset {v_mv!r} mV is not a finite number, zero or more")
    shifts = (v_mv * 1e-3, -v_mv * 1e-3) if v_mv > 0 else (0.0,)
    eyes = [bus.stat_eye(line, tx_code, rx_code, theta_shift_v=x) for x in shifts]
    if not all(e["clock"] for e in eyes):
        return 0.0
    spreads = [front_end_spread(bus, line, tx_code, rx_code, x) for x in shifts]
    if any(x is None for x in spreads):
        return 0.0
    ber = np.max([e["ber"] for e in eyes], axis=0)
    open_ps, _, _ = eye_from_ber(eyes[0]["t_ps"], ber)
    lost = bus.p.aperture() + max(x[1] for x in spreads) - min(x[0] for x in spreads)
    return max(0.0, open_ps - lost)


def _group_phases(bus, group):
    line = CLOCKS[group]
    return bus.clock_phases(group, bus.state[line].t_last_ns)


class _BoundedEyes:
    """stat_eye_budget's and supply_tolerated's eyes: every data line at its trained codes under the Gaussian parts,
    with each line's eye under an offset memoised, and the budget's terms at each frequency of the sweep for each
    group; `scale` multiplies both peaks (V and T are linear in them)."""

    def __init__(self, params: Params, codes, budget: Budget, seed=1):
        budget.check()
        self.p, self.codes, self.budget = params, codes, budget
        bus = bus_at_codes(params, codes, seed=seed)
        self.phases = {group: _group_phases(bus, group) for group in (0, 1)}
        self.clock = all(ph is not None for ph in self.phases.values())
        self.freqs = budget.frequencies()
        if not self.clock:  # no clock at the flops (a stuck path, or a clock line that never crosses): no eye
            return
        self.terms = {g: [budget_terms(params, budget, self.phases[g], f) for f in self.freqs] for g in (0, 1)}
        self.jitter = budget.jitter_ps_rms(params)
        self.under = bus_at_codes(dataclasses.replace(params, clock_jitter_ps_rms=self.jitter), codes, seed=seed)
        self._open = {}
        self.order_f, self.order_line = list(range(len(self.freqs))), list(range(N_DATA))
        # For each group the frequencies that no other one dominates (V and T both at least as large, one larger,
        # or both equal at a lower frequency): an eye that narrows as its offset grows is narrowest at one of them.
        vt = {g: [(self.terms[0][k]["v_mv"], self.terms[g][k]["t_ps"]) for k in range(len(self.freqs))] for g in (0, 1)}
        self.undominated = {g: {k for k, (v, t) in enumerate(vt[g])
                                if not any((v2 >= v and t2 >= t) and ((v2, t2) != (v, t) or j < k)
                                           for j, (v2, t2) in enumerate(vt[g]) if j != k)} for g in (0, 1)}

    def open_ps(self, line, v_mv):
        key = (line, round(float(v_mv), 9))
        if key not in self._open:
            c = self.codes[line]
            self._open[key] = eye_under_offset(self.under, line, c["tx"], c["rx"], key[1])
        return self._open[key]

    def width_ui(self, line, k, scale=1.0):
        """Line's width (UI) with the ripple at frequency k of the sweep, both peaks times scale."""
        v = scale * self.terms[0][k]["v_mv"]
        t = scale * self.terms[line // 8][k]["t_ps"]
        return max(0.0, self.open_ps(line, v) - 2 * t) / self.p.ui_ps

    def holds(self, width_ui, scale):
        """True when every line keeps width_ui at every frequency that its group's terms do not dominate (the others
        cannot be narrower where the eye narrows as its offset grows, as supply_tolerated's bisection takes it),
        stopping at the first that does not keep it, which is then tried first next time."""
        for k in list(self.order_f):
            for line in list(self.order_line):
                if k not in self.undominated[line // 8]:
                    continue
                if self.width_ui(line, k, scale) < width_ui:
                    self.order_f.remove(k)
                    self.order_f.insert(0, k)
                    self.order_line.remove(line)
                    self.order_line.insert(0, line)
                    return False
        return True


def stat_eye_budget(params: Params, codes, budget: Budget, seed=1):
    """The statistical eye at 1e-12 of every data line at its trained codes (codes as bus_at_codes takes them) under
    the bounded budget (Budget): at each frequency of the sweep each line's eye under its offset V
    (eye_under_offset, the Gaussian parts only) less 2 T of its group's clock, and the frequency whose narrowest line
    is narrowest (of equals, the one of the largest V, then T). Returns {'width_ui' (the worst line's at the worst
    frequency), 'margin_ui' (width_ui less BUDGET_ROW_UI), 'worst_line', 'worst_f_hz', 'widths': {line: UI} there,
    'f_hz': the sweep, 'width_f_ui': the narrowest line's width at each, 'terms': {group: budget_terms at the worst
    frequency}, 'v_mv', 't_ps' (the worse group's), 'noise_mv_rms', 'jitter_ps_rms' (the Gaussian parts)}; a width
    of 0 and no terms where there is no clock (no eye)."""
    eyes = _BoundedEyes(params, codes, budget, seed=seed)
    if not eyes.clock:
        return {"width_ui": 0.0, "margin_ui": -BUDGET_ROW_UI, "worst_line": -1, "worst_f_hz": math.nan,
                "widths": {}, "f_hz": list(eyes.freqs), "width_f_ui": [], "terms": {}, "v_mv": math.nan,
                "t_ps": math.nan, "noise_mv_rms": params.rx_noise_mv_rms, "jitter_ps_rms": budget.jitter_ps_rms(params)}
    per_f = [{line: eyes.width_ui(line, k) for line in range(N_DATA)} for k in range(len(eyes.freqs))]
    narrowest = [min(w.values()) for w in per_f]
    # Of equal narrowest widths (several closed eyes, 0 UI) the frequency of the largest V, then the largest T.
    k = min(range(len(eyes.freqs)), key=lambda j: (narrowest[j], -eyes.terms[0][j]["v_mv"],
                                                   -max(eyes.terms[g][j]["t_ps"] for g in (0, 1)), j))
    widths = per_f[k]
    worst = min(widths, key=widths.get)
    terms = {g: eyes.terms[g][k] for g in (0, 1)}
    return {"width_ui": widths[worst], "margin_ui": widths[worst] - BUDGET_ROW_UI, "worst_line": worst,
            "worst_f_hz": float(eyes.freqs[k]), "widths": widths, "f_hz": [float(f) for f in eyes.freqs],
            "width_f_ui": narrowest, "terms": terms, "v_mv": terms[0]["v_mv"],
            "t_ps": max(t["t_ps"] for t in terms.values()), "noise_mv_rms": params.rx_noise_mv_rms,
            "jitter_ps_rms": eyes.jitter}


def supply_tolerated(params: Params, codes, budget: Budget, width_ui, hi_mv=40.0, steps=8, seed=1):
    """The largest supply ripple (mV peak, the same on both chiplets, at the worst frequency of the band and
    relative phase; the budget's other terms kept) under which the bounded budget's eye (stat_eye_budget) keeps at
    least width_ui, by bisection over 0..hi_mv to hi_mv / 2^steps: 0 when it is narrower even without ripple (or
    there is no clock), hi_mv when it holds there. Like any bisection it takes the eye to narrow as the ripple
    grows."""
    unit = dataclasses.replace(budget, supply_tx_mv_peak=1.0, supply_rx_mv_peak=1.0)
    eyes = _BoundedEyes(params, codes, unit, seed=seed)
    if not eyes.clock or not eyes.holds(width_ui, 0.0):
        return 0.0
    if eyes.holds(width_ui, hi_mv):
        return hi_mv
    lo, hi = 0.0, hi_mv
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if eyes.holds(width_ui, mid) else (lo, mid)
    return lo


# --- The Gaussian form (the budget as first stated), printed beside the bounded one

@dataclass
class GaussBudget:
    """The budget's Gaussian form (stat_eye_budget_gauss): each chiplet's supply noise Gaussian, flat over
    band_lo_hz..band_hi_hz, of supply_tx_mv_rms and supply_rx_mv_rms (10 mV rms, read at 1e-12: about +-70 mV,
    twice the specification's whole +-35 mV), the two chiplets' uncorrelated; the source's jitter as in Budget. The
    same sensitivities as Budget carried as rms over the band (budget_terms_gauss): the threshold's AC move's rms,
    the transmitter's term's (S_lev H_lev - k_ref S_ref H_ref: tx_difference_mean_square), the paths' delays'
    relative rms over the band's correlation at dt (relative_delay_rms; the clock replica's threshold over the slope
    in S_c); each voltage term added in quadrature to rx_noise_mv_rms and each time term to clock_jitter_ps_rms, at
    the worst of the data's edge directions and the clock's phases; terms on one supply taken as independent."""

    supply_tx_mv_rms: float = 10.0
    supply_rx_mv_rms: float = 10.0
    band_lo_hz: float = 10e6
    band_hi_hz: float = 1e9
    source_jitter_ps_rms: float = 0.5

    def check(self):
        for name in ("supply_tx_mv_rms", "supply_rx_mv_rms", "source_jitter_ps_rms"):
            v = getattr(self, name)
            if isinstance(v, bool) or not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise ValueError(f"GaussBudget.{name} is {v!r}: a finite number, zero or more")
        if not (0 < self.band_lo_hz < self.band_hi_hz and math.isfinite(self.band_hi_hz)):
            raise ValueError(f"GaussBudget: the band {self.band_lo_hz} to {self.band_hi_hz} Hz is not a band")
        return self


def band_mean_square(f_hz, s, lo, hi, n=4001):
    """The mean of s(f)^2 over [lo, hi] (Hz) for a flat noise density: int s^2 df / (hi - lo), s taken between
    its points linearly in log f. Raises ValueError when the points do not cover the band."""
    f_hz, s = np.asarray(f_hz, float), np.asarray(s, float)
    if len(f_hz) < 2 or f_hz[0] > lo * (1 + 1e-9) or f_hz[-1] < hi * (1 - 1e-9):
        raise ValueError(f"band_mean_square: the points ({f_hz[0] if len(f_hz) else None} to "
                         f"{f_hz[-1] if len(f_hz) else None} Hz) do not cover {lo:.3g} to {hi:.3g} Hz")
    f = np.linspace(lo, hi, n)
    v = np.interp(np.log(f), np.log(f_hz), s) ** 2
    return float(np.trapezoid(v, f) / (hi - lo))


def lowpass_mean_square(tau_s, lo, hi):
    """The mean of |H|^2 of a first-order low pass of time constant tau_s over [lo, hi] (flat density):
    fc (atan(hi / fc) - atan(lo / fc)) / (hi - lo), fc = 1 / (2 pi tau); 1 for tau = 0."""
    if not tau_s >= 0:
        raise ValueError(f"lowpass_mean_square: tau {tau_s} is not zero or more")
    if tau_s == 0:
        return 1.0
    fc = 1.0 / (2 * math.pi * tau_s)
    return fc * (math.atan(hi / fc) - math.atan(lo / fc)) / (hi - lo)


def lowpass_difference_mean_square(a, tau1_s, b, tau2_s, lo, hi):
    """The mean of |a H1 - b H2|^2 over [lo, hi] (flat density), H1, H2 first-order low passes of tau1_s, tau2_s:
    a^2 m1 + b^2 m2 - 2 a b (tau1 m1 + tau2 m2) / (tau1 + tau2), m = lowpass_mean_square (Re H1 H2* splits into
    tau1 / (tau1 + tau2) |H1|^2 + tau2 / (tau1 + tau2) |H2|^2); (a - b)^2 when both taus are 0."""
    m1, m2 = lowpass_mean_square(tau1_s, lo, hi), lowpass_mean_square(tau2_s, lo, hi)
    cross = 1.0 if tau1_s + tau2_s == 0 else (tau1_s * m1 + tau2_s * m2) / (tau1_s + tau2_s)
    return max(0.0, a * a * m1 + b * b * m2 - 2 * a * b * cross)


def band_correlation(dt_s, lo, hi):
    """The correlation of a noise flat over [lo, hi] (Hz) with itself dt_s later:
    (sin(2 pi hi dt) - sin(2 pi lo dt)) / (2 pi dt (hi - lo)); 1 at dt = 0."""
    if dt_s == 0:
        return 1.0
    w = 2 * math.pi * dt_s
    return (math.sin(w * hi) - math.sin(w * lo)) / (w * (hi - lo))


def relative_delay_rms(sigma, s_d, s_c, rho):
    """The rms of s_d v(t) - s_c v(t + dt) for a noise v of rms sigma and correlation rho over dt."""
    return sigma * math.sqrt(max(0.0, s_d ** 2 + s_c ** 2 - 2 * s_d * s_c * rho))


def budget_terms_gauss(p: Params, budget: GaussBudget, phases):
    """The Gaussian form's terms at the decision for one group's clock (phases as budget_terms takes them):
    {name: figure} (mV rms, ps rms, mV/mV, ps/mV, ps), with 'noise_mv_rms' and 'jitter_ps_rms' the totals (the
    jitter's at the worst of the data's edge directions and the clock's phases). Raises ValueError as budget_terms."""
    budget.check()
    s = _budget_sens(p)
    if phases is None:
        raise ValueError("budget_terms_gauss: no clock at the flops")
    lo, hi = budget.band_lo_hz, budget.band_hi_hz
    out = {}
    th_band = math.sqrt(band_mean_square(s["rx_threshold_ac_hz"], s["rx_threshold_ac_mv_per_mv"], lo, hi))
    out["rx_threshold_band_mv_per_mv"] = th_band
    out["tx_difference_band_mv_per_mv"] = tx_band = math.sqrt(lowpass_difference_mean_square(
        s["tx_level_mv_per_mv"], p.level_tau_ns * 1e-9, s["rx_ref_follow"] * s["tx_vmid_mv_per_mv"],
        s["ref_tau_ns"] * 1e-9, lo, hi))
    out["noise_own_mv_rms"] = p.rx_noise_mv_rms
    out["noise_rx_threshold_mv_rms"] = th_band * budget.supply_rx_mv_rms
    out["noise_tx_level_mv_rms"] = tx_band * budget.supply_tx_mv_rms
    out["noise_mv_rms"] = math.sqrt(out["noise_own_mv_rms"] ** 2 + out["noise_rx_threshold_mv_rms"] ** 2
                                    + out["noise_tx_level_mv_rms"] ** 2)
    out["jitter_own_ps_rms"] = p.clock_jitter_ps_rms
    out["jitter_source_ps_rms"] = math.sqrt(2) * budget.source_jitter_ps_rms
    out["delay_lag_ps"] = dt = _delay_lag_ps(p)
    out["delay_correlation"] = rho = band_correlation(dt * 1e-12, lo, hi)
    clock_th = th_band * s["rx_clock_threshold_mv_per_mv"] / s["rx_threshold_mv_per_mv"]  # mV/mV over the band
    worst = None
    for phase, slope_key, own_key in CLOCK_EDGES:
        slope = _slope_mv_per_ps(phases, slope_key)
        out[f"clock_slope_{phase}_mv_per_ps"] = slope
        s_c = s[own_key] + clock_th / slope
        out[f"clock_{phase}_ps_per_mv"] = s_c
        tx = abs(tx_band * budget.supply_tx_mv_rms / slope)
        out[f"jitter_tx_clock_level_{phase}_ps_rms"] = tx
        for edge in ("rise", "fall"):
            rx = relative_delay_rms(budget.supply_rx_mv_rms, s[f"data_{edge}_ps_per_mv"], s_c, rho)
            out[f"jitter_rx_{edge}_{phase}_ps_rms"] = rx
            total = math.sqrt(out["jitter_own_ps_rms"] ** 2 + out["jitter_source_ps_rms"] ** 2 + rx ** 2 + tx ** 2)
            if worst is None or total > worst[0]:
                worst = (total, f"{edge}_{phase}", rx, tx)
    out["jitter_ps_rms"], out["jitter_worst"] = worst[0], worst[1]
    out["jitter_rx_supply_ps_rms"], out["jitter_tx_supply_ps_rms"] = worst[2], worst[3]
    return out


def stat_eye_budget_gauss(params: Params, codes, budget: GaussBudget, seed=1):
    """The statistical eye at 1e-12 of every data line at its trained codes under the Gaussian form: the receiver's
    noise and the clock's jitter replaced by budget_terms_gauss' totals (the worse of the two groups' for every
    line). Returns {'width_ui' (the worst line's), 'margin_ui' (less BUDGET_ROW_UI), 'worst_line', 'widths': {line:
    UI}, 'terms': {group: budget_terms_gauss}, 'noise_mv_rms', 'jitter_ps_rms'}; a width of 0 where there is no
    clock (no eye)."""
    bus = bus_at_codes(params, codes, seed=seed)
    terms = {}
    for group in (0, 1):
        phases = _group_phases(bus, group)
        if phases is None:  # no clock at the flops (a stuck path, or a clock line that never crosses): no eye
            return {"width_ui": 0.0, "margin_ui": -BUDGET_ROW_UI, "worst_line": -1, "widths": {}, "terms": {},
                    "noise_mv_rms": math.nan, "jitter_ps_rms": math.nan}
        terms[group] = budget_terms_gauss(params, budget, phases)
    noise = max(t["noise_mv_rms"] for t in terms.values())
    jitter = max(t["jitter_ps_rms"] for t in terms.values())
    q = dataclasses.replace(params, rx_noise_mv_rms=noise, clock_jitter_ps_rms=jitter)
    under = bus_at_codes(q, codes, seed=seed)
    widths = {line: under.stat_eye(line, codes[line]["tx"], codes[line]["rx"])["width_ui"] for line in range(N_DATA)}
    worst = min(widths, key=widths.get)
    return {"width_ui": widths[worst], "margin_ui": widths[worst] - BUDGET_ROW_UI, "worst_line": worst,
            "widths": widths, "terms": terms, "noise_mv_rms": noise, "jitter_ps_rms": jitter}


def supply_tolerated_gauss(params: Params, codes, budget: GaussBudget, width_ui, hi_mv=25.0, steps=11):
    """The largest Gaussian supply noise (mV rms, the same on both chiplets, the budget's other terms kept) under
    which the Gaussian form's eye (stat_eye_budget_gauss) keeps at least width_ui, by bisection over 0..hi_mv to
    hi_mv / 2^steps: 0 when it is narrower even without supply noise, hi_mv when it holds there."""
    at = lambda mv: stat_eye_budget_gauss(params, codes, dataclasses.replace(
        budget, supply_tx_mv_rms=mv, supply_rx_mv_rms=mv))["width_ui"]
    if at(0.0) < width_ui:
        return 0.0
    if at(hi_mv) >= width_ui:
        return hi_mv
    lo, hi = 0.0, hi_mv
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if at(mid) >= width_ui else (lo, mid)
    return lo


# ------------------------------------------------------------------------------------------------------------------
# Responses and the waveform


class Responses:
    """The victim's and the neighbours' responses of a Params, split as in the module's equations."""

    def __init__(self, p: Params):
        self.ui = p.ui_ps
        self.t = np.arange(len(p.edge_rise_v)) * p.edge_dt_ps
        rise, fall = np.asarray(p.edge_rise_v, float), np.asarray(p.edge_fall_v, float)
        self.amp = 0.5 * (rise[-1] - fall[-1])                    # A
        self.g_rise, self.g_fall = rise / rise[-1], fall / fall[-1]
        self.g_mean = 0.5 * (self.g_rise + self.g_fall)
        self.x_s, self.x_c, self.x_end = {}, {}, {}
        for side in ("a", "b"):
            xr = np.asarray(getattr(p, f"xtalk_{side}_rise_v"), float)
            xf = np.asarray(getattr(p, f"xtalk_{side}_fall_v"), float)
            self.x_s[side] = 0.5 * (xr - xf)
            common = 0.5 * (xr + xf)
            self.x_c[side] = common - common[-1]
            self.x_end[side] = self.x_s[side][-1]                 # X
        self.span = self.t[-1]
        self.mux = (float(p.tx_mux_rise_ps), float(p.tx_mux_fall_ps))  # the serialiser's ramps (mux_shifts)
        self.clock_shift = clock_mux_shift(*self.mux, self.ui)            # the clock line's (clock_mux_shift)
        self.memory = int(math.ceil(self.span / self.ui)) + 1    # transitions older than this have settled
        self.width = self.memory + 3                              # a row: bits n-memory-1 .. n+1

    def at(self, shape, age_ps):
        """A response at ages (ps): 0 before its edge, its last value beyond the recorded window."""
        return np.interp(age_ps, self.t, shape, left=0.0, right=shape[-1])

    def ages(self, t_ps):
        """Ages of a row's columns (bit n at column width-2) at instants t_ps (N, J) after bit n's window opens."""
        m = (self.width - 2) - np.arange(self.width)
        return t_ps[:, :, None] + m[None, None, :] * self.ui


def _steps(rows):
    d = np.zeros(rows.shape, dtype=np.int8)
    d[:, 1:] = rows[:, 1:] - rows[:, :-1]
    return d


def mux_shifts(rows, rise_ps, fall_ps, ui_ps):
    """Each victim transition's departure from an isolated edge's time (ps, 0 or negative), for rows (N, width) of
    bits: the serialiser's output y (tx_mux4, which fires tx_driver at its mid-swing) as a ramp between its rails,
    0 to 1 in rise_ps and 1 to 0 in fall_ps, each bit's ramp starting where its window opens. An edge after a run
    long enough for y to reach its rail leaves as an isolated edge (shift 0); after a shorter one y starts part-way
    and crosses mid-swing early: a rising edge from y by y * rise_ps, a falling one from y by (1 - y) * fall_ps.
    The row's first bit is taken as settled (y at its rail). rise_ps = fall_ps = 0: no shift (y at its rail within
    a UI). Returns (N, width), the shift at each column where the bit changes (0 elsewhere)."""
    rows = np.asarray(rows, dtype=np.int8)
    out = np.zeros(rows.shape)
    if rise_ps <= 0 and fall_ps <= 0:
        return out
    up = ui_ps / rise_ps if rise_ps > 0 else np.inf     # the ramp's travel in a UI (fraction of the swing)
    down = ui_ps / fall_ps if fall_ps > 0 else np.inf
    y = rows[:, 0].astype(float)
    for j in range(1, rows.shape[1]):
        b, prev = rows[:, j], rows[:, j - 1]
        out[:, j] = np.where(b > prev, -y * rise_ps, np.where(b < prev, -(1.0 - y) * fall_ps, 0.0))
        y = np.where(b > 0, np.minimum(1.0, y + up), np.maximum(0.0, y - down))
    return out


def clock_mux_shift(rise_ps, fall_ps, ui_ps):
    """The clock line's edges against an isolated edge (ps, 0 or negative): tx_clock's replica serialiser toggles
    every UI, and a node that toggles so with ramps over a UI swings symmetrically about mid-swing, so both of its
    edges leave (ramp - UI) / 2 early, the ramp the mean of the data serialiser's two (the replica's, taken as the
    data's). 0 without ramps or with ramps within a UI. (mux_shifts' ramp, started from a rail, does not settle
    symmetrically: with unequal ramps it ends with one edge of each pair on time.)"""
    if rise_ps <= 0 or fall_ps <= 0:
        return 0.0
    return -max(0.0, (0.5 * (rise_ps + fall_ps) - ui_ps) / 2)


def wave(resp: Responses, rows, t_ps, level, nbr_rows=(), victim=True, mux=True):
    """The bump voltage of the module's equations. rows (N, width): each decision's bits n-memory-1 .. n+1;
    t_ps (N, J): instants after bit n's window opens; level: (N,) or scalar; nbr_rows: [(side, rows), ...].
    mux: True, the victim's edges leave as the serialiser's ramps set them (mux_shifts: a data line); "clock", all
    of them by clock_mux_shift (the clock pattern through tx_clock's replica serialiser); False, none."""
    rows = np.asarray(rows, dtype=np.int8)
    t_ps = np.asarray(t_ps, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != resp.width:
        raise ValueError(f"wave: rows must be (N, {resp.width})")
    if t_ps.ndim == 1:
        t_ps = t_ps[:, None]
    ages = resp.ages(t_ps)
    v = np.broadcast_to(np.asarray(level, float), (rows.shape[0],))[:, None] + np.zeros(t_ps.shape)
    if victim:
        d = _steps(rows)[:, None, :]
        # each edge's response from where the serialiser lets it leave (mux_shifts: 0 or earlier)
        if mux == "clock":
            late = ages - resp.clock_shift
        else:
            late = ages - mux_shifts(rows, *resp.mux, resp.ui)[:, None, :] if mux else ages
        moving = (d > 0) * resp.at(resp.g_rise, late) - (d < 0) * resp.at(resp.g_fall, late)
        v = v + resp.amp * ((rows[:, :1] - 0.5) + np.sum(moving, axis=2))
    for side, nrows in nbr_rows:
        nrows = np.asarray(nrows, dtype=np.int8)
        dn = _steps(nrows)[:, None, :]
        v = v + resp.x_end[side] * (nrows[:, :1] - 0.5)
        v = v + np.sum(dn * resp.at(resp.x_s[side], ages) + np.abs(dn) * resp.at(resp.x_c[side], ages), axis=2)
    return v


def rows_of(bits, width):
    """Rows for decisions on bits[width-2 :], each row the bits n-width+2 .. n+1 (the last bit's next repeats it)."""
    bits = np.asarray(bits, dtype=np.int8)
    padded = np.concatenate([bits, bits[-1:]])
    return np.lib.stride_tricks.sliding_window_view(padded, width)


def decide(v_rise_tap, v_fall_tap, theta, d_rise, d_fall):
    """The flop input's value from the bump taken at t - d_rise and at t - d_fall (see the module's equations)."""
    up, down = v_rise_tap > theta, v_fall_tap > theta
    return (up & down) if d_rise >= d_fall else (up | down)


def clock_pattern_rows(resp, want):
    """One row of the clock pattern (1010...) whose bit n starts with a rising (want=+1) or falling (-1) edge."""
    first = 1 if want > 0 else 0
    row = np.array([(first + resp.width - 2 - c) % 2 for c in range(resp.width)], dtype=np.int8)
    return row[None, :]


def clock_crossings(resp: Responses, level, theta, step=0.25):
    """The clock pattern at `level`, no crosstalk: ps from each transmitter edge to the bump's upward and
    downward crossings of theta, and the slopes there (V/ps): {'up': (t, slope), 'down': (t, slope)}, or None when
    the clock line never crosses its threshold."""
    out = {}
    times = np.arange(0.0, 2 * resp.ui, step)
    for want, name in ((1, "up"), (-1, "down")):
        v = wave(resp, clock_pattern_rows(resp, want), times[None, :], level, mux="clock")[0]
        s = v - theta
        hit = (s[:-1] <= 0) & (s[1:] > 0) if want > 0 else (s[:-1] >= 0) & (s[1:] < 0)
        idx = np.nonzero(hit)[0]
        if len(idx) == 0:
            return None
        i = idx[0]
        out[name] = (times[i] + step * s[i] / (s[i] - s[i + 1]), (v[i + 1] - v[i]) / step)
    return out


def crossing_delay_ps(resp: Responses, fraction=0.5):
    """Time from the transmitter's edge to the mean edge response's `fraction` point at the bump."""
    i = int(np.argmax(resp.g_mean >= fraction))
    return float(resp.t[i])


# ------------------------------------------------------------------------------------------------------------------
# Mismatch


def mismatch_offsets(p: Params, rng):
    """One line's fixed offsets: (receiver threshold offset per code (V, 13), transmitter level offset (V)).
    Each device draws mismatch_sigma_mv_1fin / sqrt(fins); the offsets are fin-weighted means (n devices raise a
    trip point, p devices lower it)."""
    s = p.mismatch_sigma_mv_1fin * 1e-3
    n_main = rng.normal(0, s / math.sqrt(p.rx_fins_n_main))
    p_main = rng.normal(0, s / math.sqrt(p.rx_fins_p_main))
    n_legs = [rng.normal(0, s / math.sqrt(f)) for f in p.rx_fins_n_legs]
    p_legs = [rng.normal(0, s / math.sqrt(f)) for f in p.rx_fins_p_legs]
    rx = []
    for code in range(N_CODES):
        # n leg i is on while c_i = 1 (i >= code); p leg j (gate c(6+j)) while c(6+j) = 0 (6 + j < code).
        devices = [(p.rx_fins_n_main, n_main), (p.rx_fins_p_main, -p_main)]
        devices += [(f, o) for i, (f, o) in enumerate(zip(p.rx_fins_n_legs, n_legs)) if i >= code]
        devices += [(f, -o) for j, (f, o) in enumerate(zip(p.rx_fins_p_legs, p_legs)) if 6 + j < code]
        rx.append(sum(f * o for f, o in devices) / sum(f for f, _ in devices))
    tx_devices = [(f, rng.normal(0, s / math.sqrt(f))) for f in p.tx_fins_n_pad]
    tx_devices += [(f, -rng.normal(0, s / math.sqrt(f))) for f in p.tx_fins_p_pad]
    total = sum(f for f, _ in tx_devices)
    tx = sum(f * o for f, o in tx_devices) / total if total else 0.0
    return np.array(rx), float(tx)


# ------------------------------------------------------------------------------------------------------------------
# The statistical part: at one decision instant, the deterministic victim patterns and the independent cursors


class Spread:
    """The distribution of sum_j c_j beta_j (beta_j in {0, 1}, each equiprobable and independent) plus a Gaussian
    of `sigma`, on a grid: P(sum < x) and P(sum > x)."""

    def __init__(self, cursors, sigma, step):
        c = np.asarray([x for x in cursors if abs(x) > step * 1e-3], dtype=float)
        lo = float(np.sum(c[c < 0])) - 8 * sigma - 2 * step
        hi = float(np.sum(c[c > 0])) + 8 * sigma + 2 * step
        n = int(math.ceil((hi - lo) / step)) + 1
        self.x = lo + np.arange(n) * step
        pdf = np.zeros(n)
        pos = -lo / step
        i0 = int(math.floor(pos))
        pdf[i0], pdf[i0 + 1] = 1 - (pos - i0), pos - i0
        for cj in c:
            s = cj / step
            k = int(math.floor(s))
            f = s - k
            moved = (1 - f) * _shifted(pdf, k) + f * _shifted(pdf, k + 1)
            pdf = 0.5 * (pdf + moved)
        if sigma > 0:
            half = int(math.ceil(8 * sigma / step))
            xs = np.arange(-half, half + 1) * step
            kern = np.exp(-0.5 * (xs / sigma) ** 2)
            pdf = np.convolve(pdf, kern / kern.sum(), mode="same")
        pdf = np.clip(pdf, 0, None)
        pdf /= pdf.sum()
        self.pdf = pdf
        self.below = np.cumsum(pdf) - 0.5 * pdf           # P(sum < x) at the grid's points
        self.above = np.cumsum(pdf[::-1])[::-1] - 0.5 * pdf  # P(sum > x)

    def p_below(self, x):
        return np.interp(x, self.x, self.below, left=0.0, right=1.0)

    def p_above(self, x):
        return np.interp(x, self.x, self.above, left=1.0, right=0.0)


def _shifted(a, k):
    out = np.zeros_like(a)
    if k >= 0:
        out[k:] = a[:len(a) - k] if k < len(a) else 0
    else:
        out[:k] = a[-k:]
    return out


def neighbour_cursors(resp: Responses, side, ages):
    """A neighbour's terms at one instant (ages of a row's columns): its symmetric part is linear in its bits,
    sum_j coef_j b_j + const; its common part adds xc at each transition, taken as present with probability 1/2.
    Returns (const, cursors)."""
    xs = resp.at(resp.x_s[side], ages)
    xc = resp.at(resp.x_c[side], ages)
    x_end = resp.x_end[side]
    # f(b) = x_end (b_0 - 1/2) + sum_(c>=1) (b_c - b_(c-1)) xs_c  =>  coefficient of b_j below
    coef = np.concatenate([[x_end], xs[1:]]) - np.concatenate([xs[1:], [0.0]])
    return -0.5 * x_end, list(coef) + list(xc[1:])


N_EXACT = 5  # victim bits n-5 .. n+1 enumerated exactly


class DecisionStats:
    """At a bump instant t (ps after bit n's window opens), with the level and threshold left free: the victim's
    exact patterns' values (less the level) and the spread of everything else (older victim bits, both neighbours,
    the receiver's noise). The same for every line of the bus (all lines have two driven neighbours)."""

    def __init__(self, resp: Responses, p: Params, t_ps, n_exact=N_EXACT, step=5e-5):
        w = resp.width
        ages = resp.ages(np.array([[t_ps]]))[0, 0]  # (width,)
        ne = n_exact + 2
        pats = ((np.arange(2 ** ne)[:, None] >> np.arange(ne)[None, :]) & 1).astype(np.int8)
        rows = np.empty((len(pats), w), dtype=np.int8)
        rows[:, w - ne:] = pats
        rows[:, :w - ne] = pats[:, :1]
        self.b_n = pats[:, -2]
        v_exact = wave(resp, rows, np.full((len(pats), 1), t_ps), 0.0)[:, 0]
        # Older victim bits (mean edge shape): sum_(k < n-E) c_k (b_k - b_(n-E)), c_k = A (h_k - h_(k+1)), h = g - 1.
        h = resp.at(resp.g_mean, ages) - 1.0
        first_exact = w - ne
        old = [resp.amp * (h[c] - h[c + 1]) for c in range(1, first_exact)]
        old.insert(0, resp.amp * (0.0 - h[1]))  # the row's base bit: its (settled) step relative to bit n-E
        cursors = list(old)
        const = 0.0
        for side in ("a", "b"):
            c0, cs = neighbour_cursors(resp, side, ages)
            const += c0
            cursors += cs
        self.v_det = v_exact - pats[:, 0] * sum(old) + const
        self.spread = Spread(cursors, p.rx_noise_mv_rms * 1e-3, step)

    def ber(self, level, theta):
        """BER at this instant for a line at `level` deciding at `theta` (arrays broadcast)."""
        level = np.atleast_1d(np.asarray(level, float))
        theta = np.atleast_1d(np.asarray(theta, float))
        x = theta[:, None] - level[:, None] - self.v_det[None, :]
        err = np.where(self.b_n[None, :] == 1, self.spread.p_below(x), self.spread.p_above(x))
        return err.mean(axis=1)


class StatGrid:
    """DecisionStats on a grid of bump instants (ps after bit n's window opens), computed once for the bus."""

    def __init__(self, resp: Responses, p: Params, step_ps=0.5):
        d0 = crossing_delay_ps(resp)
        self.step = step_ps
        self.t = np.arange(d0 - 0.3 * p.ui_ps, d0 + 1.3 * p.ui_ps + step_ps / 2, step_ps)
        self.stats = [DecisionStats(resp, p, t) for t in self.t]

    def ber(self, level, theta):
        return np.array([s.ber(level, theta)[0] for s in self.stats])


def timing_kernel(p: Params, resp: Responses, clock_slope, clock_cross_ps, step_ps):
    """The decision instant's spread: the clock path's Gaussian jitter and the clock line's crosstalk (its
    neighbours' voltage at the crossing over the edge's slope), on a grid of step_ps; returns (offsets, weights)."""
    ages = resp.ages(np.array([[clock_cross_ps]]))[0, 0]
    const, cursors = 0.0, []
    for side in ("a", "b"):
        c0, cs = neighbour_cursors(resp, side, ages)
        const += c0
        cursors += cs
    spread = Spread(cursors, 0.0, 1e-5)
    shift = -(spread.x + const) / clock_slope  # ps
    half = int(math.ceil((np.max(np.abs(shift)) + 8 * p.clock_jitter_ps_rms) / step_ps)) + 1
    offsets = np.arange(-half, half + 1) * step_ps
    weights = np.zeros(len(offsets))
    np.add.at(weights, np.clip(np.round(shift / step_ps).astype(int) + half, 0, len(offsets) - 1), spread.pdf)
    if p.clock_jitter_ps_rms > 0:
        g = np.exp(-0.5 * (offsets / p.clock_jitter_ps_rms) ** 2)
        weights = np.convolve(weights, g / g.sum(), mode="same")
    return offsets, weights / weights.sum()


def _runs(flags):
    """(start, end) index pairs of the runs of True in a boolean array, end exclusive."""
    f = np.concatenate([[False], np.asarray(flags, bool), [False]]).astype(int)
    starts, ends = np.nonzero(np.diff(f) == 1)[0], np.nonzero(np.diff(f) == -1)[0]
    return list(zip(starts, ends))


def eye_from_ber(t, ber, target=BER_TARGET):
    """The widest span of instants with ber below target: (width in ps, start, end); (0, nan, nan) if none."""
    runs = _runs(ber < target)
    if not runs:
        return 0.0, math.nan, math.nan
    a, b = max(runs, key=lambda r: r[1] - r[0])
    step = t[1] - t[0]
    return float((b - a) * step), float(t[a]), float(t[b - 1])


# ------------------------------------------------------------------------------------------------------------------
# The bus


def neighbours(line):
    """(side, neighbour name) of a line: data lines sit side by side in the order 0..15, a driven PRBS guard line
    beyond 0 and beyond 15; each clock runs between two driven PRBS guard lines of its own (as in the lane)."""
    if line in CLOCKS:
        return (("a", f"g{line}a"), ("b", f"g{line}b"))
    left = line - 1 if line > 0 else "g-left"
    right = line + 1 if line < N_DATA - 1 else "g-right"
    return (("a", left), ("b", right))


def _phase_of(name):
    """A fixed PRBS7 phase (0..126) per neighbour, so that no two neighbours send in step."""
    key = str(name)
    return (sum((i + 1) * ord(c) for i, c in enumerate(key)) * 37 + 11) % 127


class _LineState:
    def __init__(self, level, code):
        self.t_ref_ns, self.level_ref, self.target, self.code = None, level, level, code
        self.t_last_ns = -math.inf
        self.history = None  # the last bits sent (for the responses' memory)
        self.held = 0        # the flops' last bit (held while no clock arrives)


class Bus:
    """The 16-bit bus's analog side as the logic sees it: reference, send, set_clock, expected (INTERFACES).

    Lines 0..15 are data (group = line // 8), 16 and 17 the groups' forwarded clocks. Every line's neighbours send
    PRBS7 at all times, each at its own fixed phase by absolute bit slot (slot = t / UI), whatever the caller sends
    on them: the crosstalk is always that of driven neighbours. Bits in even slots are decided by ck (the clock
    line's rising edges), odd slots by ckb. Reset state: every transmitter and receiver at code 6, every line settled
    at its level there, until told otherwise."""

    RESET_CODE = 6

    def __init__(self, params: Params, seed=1):
        self.p = params.check()
        self.resp = Responses(params)
        self.seed = seed
        self.rng = np.random.default_rng([seed, 0xB05])
        self.rx_off, self.tx_off = {}, {}
        for line in list(range(N_DATA)) + list(CLOCKS):
            if line in (0, CLOCKS[0]):
                self.rx_off[line], self.tx_off[line] = np.zeros(N_CODES), 0.0
            else:
                self.rx_off[line], self.tx_off[line] = mismatch_offsets(params, np.random.default_rng([seed, line]))
        self.state = {line: _LineState(self._target(line, self.RESET_CODE), self.RESET_CODE)
                      for line in list(range(N_DATA)) + list(CLOCKS)}
        self.clock_rx = {0: self.RESET_CODE, 1: self.RESET_CODE}
        self._prbs = prbs7(127).astype(np.int8)
        self._grid = None

    # --- levels and thresholds
    def _target(self, line, tx_code):
        table = self.p.tx_clock_level_v if line in CLOCKS else self.p.tx_level_v
        return table[tx_code] + self.tx_off[line]

    def settled_level(self, line, tx_code):
        """The line's settled level (V) at a transmitter code, its mismatch offset included."""
        return self._target(line, tx_code)

    def threshold(self, line, rx_code):
        """The receiver's threshold (V) at a code, its mismatch offset included."""
        table = self.p.rx_clock_threshold_v if line in CLOCKS else self.p.rx_threshold_v
        return table[rx_code] + self.rx_off[line][rx_code]

    @staticmethod
    def _check_codes(*codes):
        for c in codes:
            if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < N_CODES:
                raise ValueError(f"code {c!r} is not an integer 0..12")

    def _level_at(self, st, t_ns):
        if st.t_ref_ns is None:
            return st.target
        return st.target + (st.level_ref - st.target) * np.exp(-(np.asarray(t_ns) - st.t_ref_ns) / self.p.level_tau_ns)

    def _set_code(self, line, t_ns, tx_code):
        st = self.state[line]
        if t_ns < st.t_last_ns - 1e-6:
            raise ValueError(f"line {line}: a call at {t_ns} ns after one that ran to {st.t_last_ns} ns")
        if tx_code != st.code:
            now = float(self._level_at(st, t_ns))
            st.t_ref_ns, st.level_ref, st.target, st.code = t_ns, now, self._target(line, tx_code), tx_code

    def level(self, line, t_ns):
        """The line's level (V) at t_ns, as it settles after its last code change."""
        return float(self._level_at(self.state[line], t_ns))

    # --- the interface
    def reference(self, line, rx_code):
        """The receiver's output with its transmitter in reference mode (the line held at vmid, data still): 1 when
        vmid plus the receiver's noise lies above the threshold at rx_code."""
        if line not in self.state:
            raise ValueError(f"reference: no line {line}")
        self._check_codes(rx_code)
        noise = self.rng.normal(0, self.p.rx_noise_mv_rms * 1e-3)
        return int(self.p.vmid_v + noise > self.threshold(line, rx_code))

    def set_clock(self, group, t_ns, tx_code, rx_code):
        """The group's forwarded clock codes from t_ns on (its line settles to the new level)."""
        if group not in (0, 1):
            raise ValueError(f"group {group} is not 0 or 1")
        self._check_codes(tx_code, rx_code)
        self._set_code(CLOCKS[group], t_ns, tx_code)
        self.state[CLOCKS[group]].t_last_ns = t_ns
        self.clock_rx[group] = rx_code

    def _neighbour_bits(self, name, slots):
        return self._prbs[(slots + _phase_of(name)) % 127]

    def clock_phases(self, group, t_ns, level=None):
        """Decision instants (ps after a data window opens) of even-slot bits (ck) and odd-slot bits (ckb) with
        the clock line at its level at t_ns, its crossings (ps after its transmitter edges) and slopes (V/ps);
        None when the clock line does not cross its threshold. With the clock's front end (Params.clock_front_end)
        the instants and slopes are clock_front_end_phases'. These are the instants at the group's clock spine's
        root (the block simulations' clock copies lump the group's clock load there); a data line's own are
        line_phases'."""
        line = CLOCKS[group]
        if not self.p.decides():  # a path of the slice does not follow its input: no clock reaches the flops
            return None
        level = self.level(line, t_ns) if level is None else level
        if self.p.clock_front_end():
            return clock_front_end_phases(self, level, self.threshold(line, self.clock_rx[group]))
        cross = clock_crossings(self.resp, level, self.threshold(line, self.clock_rx[group]))
        if cross is None:
            return None
        half, p = self.p.ui_ps / 2, self.p  # the forwarded clock's edges sit in the middle of the data windows
        return dict(even=half + cross["up"][0] + p.clk_delay_rise_ps + p.flop_flip_ps,
                    odd=half + cross["down"][0] + p.clk_delay_fall_ps + p.flop_flip_ps,
                    cross_up=cross["up"][0], cross_down=cross["down"][0],
                    slope_up=cross["up"][1], slope_down=cross["down"][1])

    def line_phases(self, line, phases):
        """A data line's own decision instants from its group's clock_phases: each later by the spine's delay to
        the line's column (Params.spine_delay_ps: ck's for the even slots, ckb's for the odd); None stays None."""
        if phases is None:
            return None
        ck, ckb = self.p.spine_delay_ps(line)
        return dict(phases, even=phases["even"] + ck, odd=phases["odd"] + ckb)

    def send(self, line, t_ns, bits, tx_code, rx_code, noise=True, neighbour_bits=None):
        """The bits the flops decide for `bits` sent through data line `line` from t_ns at 8 Gb/s (no latency).
        neighbour_bits: optional {'a': bits, 'b': bits} (same length) in place of the model's PRBS neighbours."""
        if not (isinstance(line, (int, np.integer)) and 0 <= line < N_DATA):
            raise ValueError(f"send: line {line!r} is not a data line 0..15")
        self._check_codes(tx_code, rx_code)
        bits = np.asarray(bits)
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("send: bits must be a 1-D array of 0 and 1")
        n = len(bits)
        if n == 0:
            return np.zeros(0, dtype=np.uint8)
        p, resp = self.p, self.resp
        self._set_code(line, t_ns, tx_code)
        st = self.state[line]
        w = resp.width
        slot0 = int(round(t_ns * 1e3 / p.ui_ps))
        slots = slot0 + np.arange(-(w - 2), n + 1)
        hist = st.history if st.history is not None else self._prbs[(slots[:w - 2] + 64) % 127]
        all_bits = np.concatenate([hist[-(w - 2):], bits.astype(np.int8)])
        st.history = all_bits[-(w - 2):].copy()
        st.t_last_ns = t_ns + n * p.ui_ps * 1e-3
        phases = self.line_phases(line, self.clock_phases(line // 8, t_ns + 0.5 * n * p.ui_ps * 1e-3))
        if phases is None:
            return np.full(n, st.held, dtype=np.uint8)
        rows = rows_of(all_bits, w)[:n]
        if neighbour_bits is None:
            nbr = [(side, rows_of(self._neighbour_bits(name, slots[:-1]), w)[:n]) for side, name in neighbours(line)]
        else:
            nbr = []
            for side in ("a", "b"):
                nb = np.asarray(neighbour_bits[side], dtype=np.int8)
                if nb.shape != bits.shape:
                    raise ValueError(f"send: neighbour {side} bits must match the bits sent")
                nb = np.concatenate([self._neighbour_bits(side, slots[:w - 2]), nb])
                nbr.append((side, rows_of(nb, w)[:n]))
        level = self._level_at(st, t_ns + np.arange(n) * p.ui_ps * 1e-3)
        theta = self.threshold(line, rx_code)
        parity = slots[w - 2:w - 2 + n] % 2
        t_dec = np.where(parity == 0, phases["even"], phases["odd"]).astype(float)
        t_dec = t_dec + self._clock_xtalk_shift(line // 8, slots, n, parity, phases)
        if noise:
            t_dec = t_dec + self.rng.normal(0, p.clock_jitter_ps_rms, n)
        fe = front_end_delays(self, float(np.mean(level)), theta)
        if fe is None:  # the flop input follows no edge at this level and threshold: the flops hold their last bit
            return np.full(n, st.held, dtype=np.uint8)
        d_rise, d_fall = decision_delays(p, fe)
        taps = np.stack([t_dec - d_rise, t_dec - d_fall], axis=1)
        v = wave(resp, rows, taps, level, nbr)
        if noise:
            v = v + self.rng.normal(0, p.rx_noise_mv_rms * 1e-3, n)[:, None]
        out = decide(v[:, 0], v[:, 1], theta, d_rise, d_fall).astype(np.uint8)
        st.held = int(out[-1])
        return out

    def _clock_xtalk_shift(self, group, slots, n, parity, phases):
        """Each decision instant's move by the clock line's crosstalk: the neighbours' voltage at the crossing
        over the clock edge's slope."""
        resp, w = self.resp, self.resp.width
        line = CLOCKS[group]
        # The clock edge for a data bit in slot s starts clock window s (offset by UI/2): same slots, same rows.
        nbr = [(side, rows_of(self._neighbour_bits(name, slots[:-1]), w)[:n]) for side, name in neighbours(line)]
        t_cross = np.where(parity == 0, phases["cross_up"], phases["cross_down"])
        x = wave(resp, np.zeros((n, w), np.int8), t_cross[:, None], 0.0, nbr, victim=False)[:, 0]
        slope = np.where(parity == 0, phases["slope_up"], phases["slope_down"])
        return -x / slope

    # --- the statistical eye
    def grid(self):
        if self._grid is None:
            self._grid = StatGrid(self.resp, self.p)
        return self._grid

    def stat_eye(self, line, tx_code, rx_code, clock_codes=None, theta_shift_v=0.0):
        """The statistical eye of a data line at these codes, its level settled and its group's clock at
        clock_codes (tx, rx) or as set: {'width_ui', 'ber_even', 'ber_odd' (at the decision instants), 't_ps',
        'ber' (the BER curve against the bump instant), 'eye_from_ps', 'eye_to_ps', 'margin_ps'}."""
        p, g = self.p, self.grid()
        group = line // 8
        if clock_codes is not None:
            cl = CLOCKS[group]
            level_c = self._target(cl, clock_codes[0])
            saved = self.clock_rx[group]
            self.clock_rx[group] = clock_codes[1]
            phases = self.clock_phases(group, 0.0, level=level_c)
            self.clock_rx[group] = saved
        else:
            phases = self.clock_phases(group, self.state[CLOCKS[group]].t_last_ns)
        phases = self.line_phases(line, phases)
        level = self._target(line, tx_code)
        theta = self.threshold(line, rx_code) + theta_shift_v
        raw = g.ber(level, theta)
        spread = front_end_spread(self, line, tx_code, rx_code, theta_shift_v)
        if spread is None:  # the flop input follows no edge of the pattern: no eye
            spread = (0.0, p.ui_ps)
        d_mean = 0.5 * (spread[0] + spread[1])
        out = {"t_ps": g.t, "ber_raw": raw}
        if phases is None:
            out.update(width_ui=0.0, ber=np.ones_like(raw), ber_even=1.0, ber_odd=1.0, eye_from_ps=math.nan,
                       eye_to_ps=math.nan, margin_ps=math.nan, clock=False)
            return out
        bers = {}
        for name, slope, cross in (("even", phases["slope_up"], phases["cross_up"]),
                                   ("odd", phases["slope_down"], phases["cross_down"])):
            offs, wts = timing_kernel(p, self.resp, slope, cross, g.step)
            padded = np.concatenate([np.ones(len(offs)), raw, np.ones(len(offs))])
            conv = np.convolve(padded, wts[::-1], mode="same")[len(offs):-len(offs)]
            bers[name] = conv
        ber = np.maximum(bers["even"], bers["odd"])
        width_ps, a, b = eye_from_ber(g.t, ber)
        lost = p.aperture() + (spread[1] - spread[0])
        out.update(clock=True, ber=ber, width_ui=max(0.0, width_ps - lost) / p.ui_ps, eye_from_ps=a, eye_to_ps=b,
                   open_ps=width_ps, lost_ps=lost)
        for name in ("even", "odd"):
            t_b = phases[name] - d_mean
            out[f"ber_{name}"] = float(np.interp(t_b, g.t, bers[name], left=1.0, right=1.0))
            out[f"t_{name}_ps"] = t_b
        t_e, t_o = out["t_even_ps"], out["t_odd_ps"]
        out["margin_ps"] = min(min(t_e, t_o) - a, b - max(t_e, t_o)) if np.isfinite(a) else math.nan
        return out

    def expected(self, line):
        """The model's own answer for one line: {'rx_code': the first code whose reference reads 0 (the sweep's
        turn; None if none does), 'rx_turn': (last code reading 1, first reading 0), 'thresholds_v': per code,
        and for data lines, with the group's clock as set: 'tx_codes_ok': codes whose BER at both decision instants
        is under 1e-12 at the settled level (receiver at rx_code), 'tx_window': (lo, hi) the widest run of them,
        'tx_code': its middle (lower middle when even), or None for both}."""
        thr = np.array([self.threshold(line, k) for k in range(N_CODES)])
        reads = (self.p.vmid_v > thr).astype(int)
        zeros = np.nonzero(reads == 0)[0]
        rx_code = int(zeros[0]) if len(zeros) else None
        out = {"rx_code": rx_code, "rx_turn": (rx_code - 1 if rx_code else None, rx_code),
               "thresholds_v": thr.tolist()}
        if line in CLOCKS:
            return out
        rxc = rx_code if rx_code is not None else N_CODES - 1
        ok = []
        for code in range(N_CODES):
            eye = self.stat_eye(line, code, rxc)
            if max(eye["ber_even"], eye["ber_odd"]) < BER_TARGET:
                ok.append(code)
        out["tx_codes_ok"] = ok
        runs = _runs(np.isin(np.arange(N_CODES), ok))
        if runs:
            a, b = max(runs, key=lambda r: r[1] - r[0])
            out["tx_window"], out["tx_code"] = (int(a), int(b - 1)), int((a + b - 1) // 2)
        else:
            out["tx_window"], out["tx_code"] = None, None
        return out


# ------------------------------------------------------------------------------------------------------------------
# Waveforms for comparison with the transistor lane


def line_waveforms(bus: Bus, line, bits, nbr_bits, tx_code, rx_code, step_ps=1.0):
    """The model's noise-free waveforms of a data line sending `bits` (bit k's transmitter edge at k UI) next to
    neighbours sending nbr_bits = {'a': bits, 'b': bits} (same length; None for a still neighbour), the line
    settled at tx_code: (t (s), bump (V), flop input (V)). Before bit 0 every line holds its first bit. The flop
    input is rail to rail, each edge a ramp of fe_edge_ps (10-90 %) centred where front_end_edges puts it (the
    bump's threshold crossing plus the front end's overdrive-dependent delay)."""
    p, resp = bus.p, bus.resp
    w = resp.width
    bits = np.asarray(bits, dtype=np.int8)
    n = len(bits)
    if n < 2:
        raise ValueError("line_waveforms: need at least two bits")
    pad = lambda b: np.concatenate([np.full(w - 2, b[0], dtype=np.int8), np.asarray(b, dtype=np.int8)])
    rows = rows_of(pad(bits), w)[:n]
    nbr = []
    for side in ("a", "b"):
        nb = nbr_bits.get(side) if nbr_bits else None
        if nb is None:
            continue
        nb = np.asarray(nb)
        if len(nb) < n:
            raise ValueError(f"line_waveforms: neighbour {side} has {len(nb)} bits for {n}")
        nbr.append((side, rows_of(pad(nb[:n]), w)[:n]))
    phases = np.arange(int(round(p.ui_ps / step_ps))) * step_ps  # one UI of phases (ui_ps may carry rounding)
    v = wave(resp, rows, np.tile(phases, (n, 1)), bus.settled_level(line, tx_code), nbr).ravel()
    t_ps = (np.arange(n)[:, None] * p.ui_ps + phases[None, :]).ravel()
    theta = bus.threshold(line, rx_code)
    s = v - theta
    high = s > 0
    k = np.nonzero(high[1:] != high[:-1])[0]
    edges = front_end_edges(p, t_ps, s, step_ps) if p.decides() else []  # stuck: the flop input stays still
    ramp = p.fe_edge_ps / 0.8
    flop = np.full(len(t_ps), p.vdd_v if s[0] > 0 else 0.0)
    for _, te, rising in edges:
        flop += (1 if rising else -1) * p.vdd_v * np.clip((t_ps - te) / ramp + 0.5, 0.0, 1.0)
    return t_ps * 1e-12, v, np.clip(flop, 0.0, p.vdd_v)


def front_end_edges(p: Params, t_ps, s, step_ps):
    """The front end's output edges for the bump's overdrive s = v - theta (V) on a uniform grid t_ps (step
    step_ps): [(bump crossing (ps), flop-input edge at vdd/2 (ps), rising), ...].

    The front end (rx_amp, rx_restore, rx_clkbuf) as one high-gain stage of finite speed: its output charges at a
    rate set by the overdrive, so it reaches its switching point when the overdrive's integral since the bump's
    crossing, int (+-s) dt, reaches the charge fe_charge_*_v_ps; the later stages add fe_fixed_*_ps. A small
    overdrive (a short bit after a long run, a level near the threshold) so gives a later edge, and a crossing
    that turns back before the integral is reached gives no edge. Both figures come from the block simulations'
    edge run (blocks.fit_front_end). With fe_charge_*_v_ps = 0 the delay is the constant fe_delay_*_ps."""
    s = np.asarray(s, dtype=float)
    t_ps = np.asarray(t_ps, dtype=float)
    high = s > 0
    k = np.nonzero(high[1:] != high[:-1])[0]
    if len(k) == 0:
        return []
    tc = t_ps[k] + step_ps * s[k] / (s[k] - s[k + 1])
    up = high[k + 1]
    charge = {True: p.fe_charge_rise_v_ps, False: p.fe_charge_fall_v_ps}
    fixed = {True: p.fe_fixed_rise_ps, False: p.fe_fixed_fall_ps}
    const = {True: p.fe_delay_rise_ps, False: p.fe_delay_fall_ps}
    state = bool(high[0])
    out = []
    ends = np.append(k[1:] + 1, len(s))
    for j, (i, t_cross, rising) in enumerate(zip(k, tc, up)):
        rising = bool(rising)
        if rising == state:
            continue  # the output already sits there (an earlier crossing turned back before it switched)
        q = charge[rising]
        if q <= 0:
            out.append((float(t_cross), float(t_cross + const[rising]), rising))
            state = rising
            continue
        # The overdrive's integral from the crossing, up to the next crossing (trapezoids on the grid).
        seg = (1.0 if rising else -1.0) * s[i + 1:ends[j]]
        first = 0.5 * seg[0] * (t_ps[i + 1] - t_cross) if len(seg) else 0.0
        integral = first + np.concatenate([[0.0], np.cumsum(0.5 * (seg[1:] + seg[:-1]) * step_ps)])
        hit = np.nonzero(integral >= q)[0]
        if len(hit) == 0:
            continue  # turned back (or the record ended) before the output switched
        h = hit[0]
        if h == 0:
            t_q = t_cross + (t_ps[i + 1] - t_cross) * q / max(first, 1e-30)
        else:
            t_q = t_ps[i + 1 + h - 1] + step_ps * (q - integral[h - 1]) / max(integral[h] - integral[h - 1], 1e-30)
        out.append((float(t_cross), float(t_q + fixed[rising]), rising))
        state = rising
    return out


def decision_delays(p: Params, fe):
    """(rising, falling): the delays from a bump crossing to the flop's decision instant of clock_phases at which
    an edge of that direction is just taken: the front end's delay less the flop's per-direction flip offset
    (Params.flip_offsets). A flop that takes falling edges later than rising ones (its local inverter's delay)
    so offsets a front end whose falling edges come later."""
    off_rise, off_fall = p.flip_offsets()
    return fe["rise"] - off_rise, fe["fall"] - off_fall


def front_end_spread(bus, line, tx_code, rx_code, theta_shift_v=0.0):
    """The spread of the delays from the bump's crossings to the flop's decision (the front end's delay, bump
    crossing to flop-input edge, less the flop's flip offset of the edge's direction: decision_delays) over PRBS7
    on the line at its settled level with PRBS neighbours (the model's noise-free waveform): (lowest, highest) over
    both edge directions, or None when the flop input follows no edge. With constant delays and no per-direction
    flips this is (min, max) of fe_delay_rise_ps and fe_delay_fall_ps."""
    d = front_end_delays(bus, bus._target(line, tx_code), bus.threshold(line, rx_code) + theta_shift_v)
    if d is None:
        return None
    lo = decision_delays(bus.p, {"rise": d["rise_lo"], "fall": d["fall_lo"]})
    hi = decision_delays(bus.p, {"rise": d["rise_hi"], "fall": d["fall_hi"]})
    return min(lo), max(hi)


def front_end_delays(bus, level, theta, n_bits=254, step_ps=1.0):
    """{'rise', 'fall': mean delays (ps), 'lo', 'hi': lowest and highest, 'rise_lo', 'rise_hi', 'fall_lo',
    'fall_hi': the same per direction} of the front end (front_end_edges) over
    PRBS7 at this level and threshold, PRBS neighbours; None when no edge gets through. Memoised per Bus."""
    p, resp = bus.p, bus.resp
    if not p.decides():
        return None
    if p.fe_charge_rise_v_ps <= 0 and p.fe_charge_fall_v_ps <= 0:
        return {"rise": p.fe_delay_rise_ps, "fall": p.fe_delay_fall_ps,
                "lo": min(p.fe_delay_rise_ps, p.fe_delay_fall_ps), "hi": max(p.fe_delay_rise_ps, p.fe_delay_fall_ps),
                "rise_lo": p.fe_delay_rise_ps, "rise_hi": p.fe_delay_rise_ps,
                "fall_lo": p.fe_delay_fall_ps, "fall_hi": p.fe_delay_fall_ps}
    cache = bus.__dict__.setdefault("_fe_cache", {})
    key = (round(float(level) / FE_LEVEL_STEP_V), round(float(theta), 6))  # the level on a 0.5 mV grid
    if key in cache:
        return cache[key]
    level = key[0] * FE_LEVEL_STEP_V
    if "_fe_base" not in bus.__dict__:
        # The pattern's waveform about the level (the waveform is the level plus this), computed once per Bus.
        w = resp.width
        bits = np.resize(prbs7(127), n_bits).astype(np.int8)
        pad = lambda b: np.concatenate([np.full(w - 2, b[0], dtype=np.int8), np.asarray(b, dtype=np.int8)])
        rows = rows_of(pad(bits), w)[:n_bits]
        nbr = [(side, rows_of(pad(prbs7(n_bits, state=st)), w)[:n_bits]) for side, st in (("a", 0x11), ("b", 0x5A))]
        phases = np.arange(int(round(p.ui_ps / step_ps))) * step_ps
        base = wave(resp, rows, np.tile(phases, (n_bits, 1)), 0.0, nbr).ravel()
        bus._fe_base = ((np.arange(n_bits)[:, None] * p.ui_ps + phases[None, :]).ravel(), base)
    t_ps, base = bus._fe_base
    v = base + level
    edges = [e for e in front_end_edges(p, t_ps, v - theta, step_ps) if e[0] > 16 * p.ui_ps]
    rise = [te - tc for tc, te, r in edges if r]
    fall = [te - tc for tc, te, r in edges if not r]
    out = None
    if rise and fall:
        out = {"rise": float(np.mean(rise)), "fall": float(np.mean(fall)),
               "lo": float(min(rise + fall)), "hi": float(max(rise + fall)),
               "rise_lo": float(min(rise)), "rise_hi": float(max(rise)),
               "fall_lo": float(min(fall)), "fall_hi": float(max(fall))}
    cache[key] = out
    return out


def lane_eyes(t, bump, flop, bits, n_pre, n_checked, vdd, bump_threshold, t_first=0.0, ui=UI_PS * 1e-12):
    """Eye width and height at the flop input (vdd/2) and at the bump (bump_threshold) over the checked bits, by
    the same definitions as the transistor lane's measurement (halswing.lane.measure_lane)."""
    from . import measure
    checked = slice(n_pre, n_pre + n_checked)
    t_bits = t_first + np.arange(len(bits)) * ui
    d_flop, _, _ = measure.analog_delay(t, flop, bits[checked], t_bits[checked], vdd / 2)
    t0, t1 = t_bits[n_pre], t_bits[n_pre] + n_checked * ui
    win = (t > t0) & (t < t1)
    pad_mid = 0.5 * (bump[win].max() + bump[win].min())
    d_pad, _, _ = measure.analog_delay(t, bump, bits[checked], t_bits[checked], pad_mid)
    out = {"eye_width_ui": measure.eye_width_ui(t, flop, vdd / 2, ui, t0 + d_flop, t1 + d_flop)}
    phase = measure.sample_phase(t, flop, vdd / 2, ui, t0 + d_flop, t1 + d_flop)
    out["eye_height_mv"] = 1e3 * measure.eye_height(t, flop, ui, phase, t0 + d_flop, t1 + d_flop, vdd / 2)
    out["bump_eye_width_ui"] = measure.eye_width_ui(t, bump, bump_threshold, ui, t0 + d_pad, t1 + d_pad)
    bphase = measure.sample_phase(t, bump, bump_threshold, ui, t0 + d_pad, t1 + d_pad)
    out["bump_eye_height_mv"] = 1e3 * measure.eye_height(t, bump, ui, bphase, t0 + d_pad, t1 + d_pad, bump_threshold)
    out["rx_swing_mv"] = 1e3 * measure.swing_pp(t, bump, t0 + d_pad, t1 + d_pad)
    return out


AGREEMENT = (("model_height_err_pct", "eye_height_mv"), ("model_width_err_pct", "eye_width_ui"),
             ("model_height_err_bump_pct", "bump_eye_height_mv"), ("model_width_err_bump_pct", "bump_eye_width_ui"))


def agreement(model_eyes, lane_result):
    """100 |model - transistors| / transistors for the flop input's and the bump's eye height and width. Raises
    ValueError when a figure is missing or the transistors' figure is not positive."""
    out = {}
    for name, key in AGREEMENT:
        if key not in model_eyes or key not in lane_result:
            raise ValueError(f"agreement: {key} is missing from the {'model' if key not in model_eyes else 'lane'}'s figures")
        m, x = float(model_eyes[key]), float(lane_result[key])
        if not (np.isfinite(m) and np.isfinite(x)) or x <= 0:
            raise ValueError(f"agreement: {key} is {m!r} (model) against {x!r} (transistors)")
        out[name] = 100.0 * abs(m - x) / x
    return out


def compare_with_lane(bus: Bus, info, lane_result, codes, line=0):
    """The model on the transistor lane's bits, codes and neighbour patterns (info from halswing.lane.lane_deck,
    lane_result from measure_lane with bump_threshold = the model's threshold at drc): the model's eyes and the
    agreement figures. The lane's neighbours na, nb sit at the data line's sides a and b."""
    bits = np.asarray(info["bits"])
    nbr = {"a": np.asarray(info["neighbours"]["na"]), "b": np.asarray(info["neighbours"]["nb"])}
    t, bump, flop = line_waveforms(bus, line, bits, nbr, codes["dtc"], codes["drc"])
    eyes = lane_eyes(t, bump, flop, bits, info["n_pre"], info["n_checked"], bus.p.vdd_v,
                     bus.threshold(line, codes["drc"]))
    out = {f"model_{k}": v for k, v in eyes.items()}
    out.update(agreement(eyes, lane_result))
    return out


def bus_at_codes(params, codes, seed=1):
    """A Bus with both groups' clocks and every data line at their codes (codes = {line: {'tx', 'rx'}}, as the
    logic's training returns them), each line settled at its transmitter code (t = 0)."""
    bus = Bus(params, seed=seed)
    for group, line in ((0, 16), (1, 17)):
        bus.state[line].code = codes[line]["tx"]
        bus.state[line].target = bus.state[line].level_ref = bus.settled_level(line, codes[line]["tx"])
        bus.clock_rx[group] = codes[line]["rx"]
    for line in range(16):
        st = bus.state[line]
        st.code = codes[line]["tx"]
        st.target = st.level_ref = bus.settled_level(line, codes[line]["tx"])
    return bus


def start_levels_for_lane(bus: Bus, tx_code, clock_code, line=0, n_bits=254):
    """The settled lines as the lane starts them (halswing.lane.start_levels): the data line's eye centre at the bump
    (halfway between the mean 1 and mean 0 samples at its eye's centre phase) and their difference under PRBS7, and
    the same for the clock line at the clock pattern; from the model's waveforms. Returns the levels dict."""
    from . import measure
    ui = bus.p.ui_ps * 1e-12
    out = {}
    for key, bits, code in (("data", np.resize(prbs7(127), n_bits), tx_code),
                            ("clock", np.array([(k + 1) % 2 for k in range(n_bits)]), clock_code)):
        nbr = {"a": prbs7(n_bits, state=0x11), "b": prbs7(n_bits, state=0x5A)}
        if key == "clock":
            t, v = _clock_wave(bus, bits, nbr, code)
        else:
            t, v, _ = line_waveforms(bus, line, bits, nbr, code, Bus.RESET_CODE)
        t_bits = np.arange(n_bits) * ui
        sel = slice(32, n_bits - 16)
        mid = 0.5 * (v.max() + v.min())
        d, inv, _ = measure.analog_delay(t, v, bits[sel], t_bits[sel], mid)
        centre = measure.eye_centre(t, v, bits[sel], t_bits[sel], d, inv)
        vs = np.interp(t_bits[sel] + d + ui / 2, t, v)
        ones = bits[sel] == 1
        out[key], out[f"{key}_swing"] = centre, float(abs(vs[ones].mean() - vs[~ones].mean()))
    return out


def _clock_wave(bus, bits, nbr, tx_code):
    p, resp = bus.p, bus.resp
    w = resp.width
    pad = lambda b: np.concatenate([np.full(w - 2, b[0], dtype=np.int8), np.asarray(b, dtype=np.int8)])
    n = len(bits)
    rows = rows_of(pad(bits), w)[:n]
    nb = [(side, rows_of(pad(nbr[side][:n]), w)[:n]) for side in ("a", "b")]
    phases = np.arange(int(round(p.ui_ps)), dtype=float)  # one UI of 1 ps phases
    v = wave(resp, rows, np.tile(phases, (n, 1)), bus.settled_level(CLOCKS[0], tx_code), nb, mux="clock").ravel()
    t = (np.arange(n)[:, None] * p.ui_ps + phases[None, :]).ravel() * 1e-12
    return t, v


# ------------------------------------------------------------------------------------------------------------------
# The clock's front end: rx_clock (replica rx_amp, rx_restore, rx_clkbuf) to ck and ckb at the flops


CLOCK_STEP_PS = 0.5   # the grid of the clock's waveform for its front end
CLOCK_DV = 1e-3       # V: the level offset by which clock_front_end_phases reads an edge's move per volt


class _Delays:
    """The three figures per direction that front_end_edges reads from a Params, for one of the clock's outputs."""

    def __init__(self, rise, fall):
        (self.fe_charge_rise_v_ps, self.fe_fixed_rise_ps, self.fe_delay_rise_ps) = rise
        (self.fe_charge_fall_v_ps, self.fe_fixed_fall_ps, self.fe_delay_fall_ps) = fall


def clock_front_end_edges(p: Params, t_ps, s, step_ps):
    """The clock's outputs at the flops for the clock bump's overdrive s = v - theta (V) on a uniform grid t_ps:
    {'ck': [(bump crossing, ck edge at vdd/2, rising), ...], 'ckb_rise': [(bump crossing, ckb rising), ...]}.

    Each output is a front end of the data's form (front_end_edges): after the bump crosses the clock receiver's
    threshold, the output switches when the overdrive's integral reaches Q, plus a fixed delay. ck rises on an
    upward crossing (clk_charge_rise_v_ps, clk_fixed_rise_ps) and falls on a downward one (clk_charge_ckfall_v_ps,
    clk_fixed_ckfall_ps); ckb rises on a downward crossing (clk_charge_fall_v_ps, clk_fixed_fall_ps). A crossing
    that turns back before Q is reached gives no edge, and a line that never crosses gives none. Without the
    clock's charges (0) the edges take the constant delays clk_delay_rise_ps (ck rising) and clk_delay_fall_ps (ckb
    rising, and ck falling in its place)."""
    ck = _Delays((p.clk_charge_rise_v_ps, p.clk_fixed_rise_ps, p.clk_delay_rise_ps),
                 (p.clk_charge_ckfall_v_ps, p.clk_fixed_ckfall_ps, p.clk_delay_fall_ps))
    ckb = _Delays((p.clk_charge_rise_v_ps, p.clk_fixed_rise_ps, p.clk_delay_rise_ps),
                  (p.clk_charge_fall_v_ps, p.clk_fixed_fall_ps, p.clk_delay_fall_ps))
    return {"ck": front_end_edges(ck, t_ps, s, step_ps),
            "ckb_rise": [(tc, te) for tc, te, rising in front_end_edges(ckb, t_ps, s, step_ps) if not rising]}


def _clock_pattern_base(bus):
    """The clock pattern's waveform (1010..., no crosstalk) about level 0 on CLOCK_STEP_PS over the bits after the
    responses' memory: (t_ps, v, the rising transmitter edges' times). Memoised per Bus."""
    if "_clock_base" not in bus.__dict__:
        resp = bus.resp
        w = resp.width
        n = 2 * (resp.memory // 2) + 8
        bits = np.array([(k + 1) % 2 for k in range(n)], dtype=np.int8)  # rising edges at even k >= 2
        rows = rows_of(np.concatenate([np.full(w - 2, bits[0], dtype=np.int8), bits]), w)[:n]
        first = n - 6                                      # even: its window opens with a rising edge
        phases = np.arange(int(round(bus.p.ui_ps / CLOCK_STEP_PS))) * CLOCK_STEP_PS
        v = wave(resp, rows[first:], np.tile(phases, (n - first, 1)), 0.0, mux="clock").ravel()
        t = (np.arange(first, n)[:, None] * bus.p.ui_ps + phases[None, :]).ravel()
        bus._clock_base = (t, v, first * bus.p.ui_ps)
    return bus._clock_base


def clock_front_end_delays(bus, level, theta):
    """The clock's edges on the clock pattern at `level` (no crosstalk) through its front end, each in ps after
    its transmitter edge: {'cross_up', 'cross_down' (the bump's crossings), 'ck_rise', 'ckb_rise', 'ck_fall'}, or
    None when an output takes no edge (the line does not cross, or turns back before Q)."""
    if not bus.p.decides():
        return None
    t, base, t_rise = _clock_pattern_base(bus)
    period = 2 * bus.p.ui_ps
    out = clock_front_end_edges(bus.p, t, base + level - theta, CLOCK_STEP_PS)
    up = [(tc, te) for tc, te, r in out["ck"] if r]
    down = [(tc, te) for tc, te, r in out["ck"] if not r]
    if not up or not down or not out["ckb_rise"]:
        return None
    # The first of each kind; a crossing's delay from its transmitter edge is taken modulo the clock's period (the
    # falling transmitter edges lie a UI after the rising ones).
    (tu, ck_rise), (td, ck_fall), (tdb, ckb_rise) = up[0], down[0], out["ckb_rise"][0]
    cross_up = (tu - t_rise) % period
    cross_down = (td - t_rise - bus.p.ui_ps) % period
    cross_down_b = (tdb - t_rise - bus.p.ui_ps) % period
    return {"cross_up": cross_up, "cross_down": cross_down, "ck_rise": cross_up + ck_rise - tu,
            "ck_fall": cross_down + ck_fall - td, "ckb_rise": cross_down_b + ckb_rise - tdb}


def clock_front_end_phases(bus, level, theta):
    """Bus.clock_phases with the clock's front end: the decision instants at ck's and ckb's rising edges
    (clock_front_end_delays, each plus UI/2 and the flop's flip offset flop_flip_ps), the bump's crossings, and as
    slope_up and slope_down the voltage on the clock line that moves ck's and ckb's rising edges by one ps (V/ps, by
    a level offset of -+ CLOCK_DV; where an offset loses an edge, the bump's own slope), which the crosstalk's
    timing terms (Bus._clock_xtalk_shift, timing_kernel) divide by; 'ck_high_ps', ck's high time without
    crosstalk. None when the clock gives no edge."""
    p = bus.p
    d = clock_front_end_delays(bus, level, theta)
    if d is None:
        return None
    lo, hi = clock_front_end_delays(bus, level - CLOCK_DV, theta), clock_front_end_delays(bus, level + CLOCK_DV, theta)
    bump = clock_crossings(bus.resp, level, theta)
    slopes = {}
    for key, edge, direction in (("slope_up", "ck_rise", 1), ("slope_down", "ckb_rise", -1)):
        moved = None if lo is None or hi is None else hi[edge] - lo[edge]
        if moved is not None and direction * moved < 0:
            slopes[key] = -2 * CLOCK_DV / moved
        elif bump is not None:
            slopes[key] = bump["up" if direction > 0 else "down"][1]
        else:
            slopes[key] = direction * 1e-3  # a line that barely crosses: 1 mV/ps, so that the terms stay finite
    half = p.ui_ps / 2
    return dict(even=half + d["ck_rise"] + p.flop_flip_ps, odd=half + d["ckb_rise"] + p.flop_flip_ps,
                cross_up=d["cross_up"], cross_down=d["cross_down"], ck_high_ps=p.ui_ps + d["ck_fall"] - d["ck_rise"],
                **slopes)


def clock_high_times(bus, group, tx_code, rx_code, n_bits=256):
    """ck's high time (ps) of a group's clock at these codes, its line settled, with its two PRBS guard lines
    (the model's neighbours of that clock line, crosstalk included) through the clock's front end
    (clock_front_end_edges; with constant delays ck falls at ckb's rising edge): {'mean', 'min', 'max', 'count',
    'quiet' (the same without crosstalk, clock_front_end_delays)}, or None when ck has no complete high pulse."""
    if group not in (0, 1):
        raise ValueError(f"group {group} is not 0 or 1")
    Bus._check_codes(tx_code, rx_code)
    p, resp = bus.p, bus.resp
    if not p.decides():
        return None
    line = CLOCKS[group]
    w = resp.width
    bits = np.array([(k + 1) % 2 for k in range(n_bits)], dtype=np.int8)
    pad = lambda b: np.concatenate([np.full(w - 2, b[0], dtype=np.int8), np.asarray(b, dtype=np.int8)])
    slots = np.arange(n_bits)
    nbr = [(side, rows_of(pad(bus._neighbour_bits(name, slots)), w)[:n_bits]) for side, name in neighbours(line)]
    phases = np.arange(int(round(p.ui_ps / CLOCK_STEP_PS))) * CLOCK_STEP_PS
    level, theta = bus.settled_level(line, tx_code), bus.threshold(line, rx_code)
    v = wave(resp, rows_of(pad(bits), w)[:n_bits], np.tile(phases, (n_bits, 1)), level, nbr, mux="clock").ravel()
    t = (np.arange(n_bits)[:, None] * p.ui_ps + phases[None, :]).ravel()
    edges = [(te, r) for tc, te, r in clock_front_end_edges(p, t, v - theta, CLOCK_STEP_PS)["ck"]
             if tc > (resp.memory + 2) * p.ui_ps]
    highs = [b[0] - a[0] for a, b in zip(edges[:-1], edges[1:]) if a[1] and not b[1]]
    quiet = clock_front_end_delays(bus, level, theta)
    if not highs:
        return None
    return {"mean": float(np.mean(highs)), "min": float(min(highs)), "max": float(max(highs)), "count": len(highs),
            "quiet": None if quiet is None else p.ui_ps + quiet["ck_fall"] - quiet["ck_rise"]}
