"""The transistor lane: stimulus, decks and runs.

One data bit and its forwarded clock (halswing_slice, every leaf as transistors) between two chiplets: the bench
drives txd0..3, the quarter-rate phases ph0..3 and the 4 GHz clock txclk through kit inverters fed by PWL sources
with real edges; the data line and the clock line each cross a bump, the 2 mm channel (between two neighbours that
are driven like real lanes, with their own PRBS7 phases) and a bump. Outputs rxd0..3 and rxck2 load kit inverters
(the deserialiser's inputs).

The lane runs at the codes that the logic found on the model at the same corner (benches/link.py: bench lane), each
line started at the settled level that the block simulations measured at its code (halswing/blocks.py).

Each chiplet sits on its own supply network (supply_network; benches/lib/supply.sp, hs_chiplet_supply): from the
bench's ideal supply at the chiplet's level (vdd_tx, vdd_rx: the corner's vdd, or the header's .param vdd_tx / vdd_rx from
`signoff sim ... --at vdd_tx=V --at vdd_rx=V`) and the bench's ground through the package and interposer's R and L
and the group's supply micro-bumps to the die's vddd, vddc and vss, where the group's on-die decoupling (the kit's
DECAPx10 cells on the floorplan's area for it, times cap_scale, with their series resistance) holds them. What the
transmit die carries draws from its on-die nodes (tdd, tdc, tss): the slice's transmit blocks through its ports,
the serialiser's stand-ins (the kit inverters of txd and ph on tdd, txclk's on tdc: the logic's last stages on that
die), the group's other lines' tx_driver copies and their kit inverters (on tdd, their drivers through the meter
vmnb, apart from the slice), the code bits (static register outputs on the die's supply and ground). On the receive
die (rdd, rdc, rss): the slice's receive blocks, the deserialiser's load inverters (rdd) and the reference current
(IREF_ROUT_OHM, from rdc). The receive die's data supply is the group's eighth (share 8): the lane has one data bit's
receiver of eight. The slice's energy is read at four 0 V meters between the on-die nodes and its ports (PORT_METERS):
what the networks dissipate is not the slice's. The ripple lane (lane_deck's ripple, Ripple) adds a sine in series
with each chiplet's bench supply, the two chiplets in opposite phase, which the network then filters as the die sees
it, and random jitter on every bench edge (Edges).
"""
import dataclasses
import math
import re
from dataclasses import dataclass

import numpy as np

from . import deck, floorplan, measure
from .measure import UI
from .sim.ngspice import run_ngspice

# The whole lane's deck takes a larger step, with KLU as its linear solver, and goes back to TMAX if ngspice stops
# on "Timestep too small" (run_lane): at ff both segments stopped at 3 ps (12 to 15 ns into their 31 ns, at nodes of
# the receive path's amplifier and matched buffer: xdut.xrx.ao, xdut.xrx.xbuf.a1), the same without KLU, and ran
# at 2 ps with KLU (bench lane at ff, `signoff sim`, and scratch reruns of its deck). Scratch runs of the lane at tt (codes of bench model at
# tt, 64 checked bits, 116 UI in all), against the same deck at 2 ps: at 3 ps the flop input's 53 crossings of
# vdd/2 within 0.95 ps and the receiver bump within 2.2 mV (0.39 mV rms), the data supply's charge within 0.12 %;
# the same deck at 2 ps with the gear method in place of the trapezoidal one differed from it as much (1.06 ps,
# 1.9 mV, 0.23 %), so that is the integration's own uncertainty. KLU gave the same waveforms to the last digit.
# CPU 405 s at 2 ps, 376 s with KLU, 338 s at 3 ps.
LANE_TMAX = 3e-12
LANE_TMAX_CORNER = {"ff": 2.5e-12}  # at ff, where edges are fastest, both segments stopped at 3 ps (above) and a
# rerun of one at 3 ps with the gear method took 8 CPU-min where 2 ps took 10; at 3 ps with vntol = 1e-5 one stopped
# 1.2 ns in. At 2.5 ps (a retry at TMAX if it stops) a whole segment of bench lane at ff (wire scale 1, checked bits
# 0-127, 21 ns, scratch rerun of its deck) ran through with 13 % fewer Newton iterations than at 2 ps (43251 against
# 49569); against the 2 ps run: the flop input's, ck's and rxd's crossings within 0.72 ps, the bumps' bit means within
# 1.3 mV, the supplies' charge within 0.15 %; the segment's eye width at the flop input 0.92185 against 0.92243 UI,
# rx_swing 157.0 against 157.5 mV, latency 612.1 against 611.7 ps. (At tt the same comparison of 4 ps against 3 ps
# narrowed the eye by 0.01 UI, so tt and ss keep 3 ps.)
NEIGHBOURS = (("na", 0x11), ("nb", 0x5A), ("nc", 0x2B), ("nd", 0x66))  # lines a, b of the data and of the clock channel, PRBS7 states
# The group's three other lines on the taps' spine: a third copy of the channel (its lines a, d, b), each driven like
# a neighbour with its own PRBS7 phase. They couple to neither the data line nor the clock line; they are here for
# the keepers' current that they draw from the group's one string, so that it carries nine keepers as the group's
# does (block_tx_rstring_shared: the string under nine).
GROUP_LINES = (("ga", 0x4C), ("gd", 0x19), ("gb", 0x73))
# Each driver's column on the taps' spine (spice/halswing_slice.sp: the data bit column 0, the group's far column,
# where its clock pins sit at the clock spine's far tap too; the clock column 4, with the string). The data line's
# neighbour a sits beside it in column 1; the other lines as block_tx_rstring_shared places them, three a channel.
COLUMNS = {"na": 1, "nb": 2, "nc": 3, "nd": 5, "ga": 6, "gd": 7, "gb": 8}
DATA_COLUMN = 0  # the slice's data bit
# halswing_slice's ports for the taps of the columns that are not its own (data 0, clock 4), in its port order
TAP_PORTS = " ".join(f"s{t}{k}" for t in "hml" for k in (1, 2, 3, 5, 6, 7, 8))


# The forwarded reference's nodes outside the transmit blocks (its pads, its trace's inner nodes, the receive die's
# vref), which the lane starts at the string's vmid.
REF_NODES = ("txrpad", "rxrpad", "xrl.n1", "xrl.n2", "xrl.n3", "xdut.vref")


def column_taps(k):
    """The taps' spine at column k as the lane's nets: vhi, vmid, vlo."""
    return f"sh{k} sm{k} sl{k}"


def serial_stimulus(bits, t_start, t_end, vdd, which=("data", "clock"), supply=None, jitter=None):
    """The transmitter's inputs as the lane sends them: txd0..3 (txd_i carries bits 4k + i and changes 1.5 UI before
    its window [t_start + n*UI, +UI) opens), the quarter-rate phases ph0..3 (ph_i high for 2 UI from t_start + i*UI,
    period 4 UI, running from t = 0, so that exactly one branch of the mux is open at every instant) and the 4 GHz
    forwarded clock txclk (edges in the middle of each window), each a PWL with real edges into a kit inverter.
    supply: {"data": (supply, ground), "clock": (supply, ground)}, the nets that the data's inverters (txd, ph: the
    serialiser's last stages) and the clock's (txclk: the group's clock tree's last stage) draw from (default the
    bench's vbench and ground); jitter: an Edges (jittered) that moves every edge, or None."""
    supply = supply or {"data": ("vbench", "0"), "clock": ("vbench", "0")}
    nb = len(bits)
    forms = []
    if "data" in which:
        for i in range(4):
            forms.append((f"txd{i}", *deck.nrz_breakpoints(bits[i::4], t_start + (i - 1.5) * UI, 4 * UI, vdd, invert=True),
                          "INVx2_ASAP7_75t_R", "data"))
        slots = np.arange(int(round(t_end / UI)) + 1)
        k0 = int(round(t_start / UI))
        for i in range(4):
            phase_bits = (((slots - k0 - i) % 4) < 2).astype(np.uint8)
            forms.append((f"ph{i}", *deck.nrz_breakpoints(phase_bits, 0.0, UI, vdd, invert=True), "INVx4_ASAP7_75t_R", "data"))
    if "clock" in which:
        clock_bits = np.array([(k + 1) % 2 for k in range(nb + 16)], dtype=np.uint8)
        forms.append(("txclk", *deck.nrz_breakpoints(clock_bits, t_start - 8 * UI + UI / 2, UI, vdd, invert=True),
                      "INVx4_ASAP7_75t_R", "clock"))
    lines = []
    for name, times, values, cell, side in forms:
        if jitter is not None:
            times = jitter.move(times)
        lines.append(deck.pwl(times, values, f"v{name}", f"{name}_in"))
        lines.append(f"x{name} {name}_in {supply[side][0]} {supply[side][1]} {name} {cell}")
    return lines


class Edges:
    """Random jitter on a bench's edges: each edge of a PWL from deck.nrz_breakpoints (its two breakpoints, EDGE
    apart) moved as a whole by a Gaussian draw of `rms` seconds, from numpy's default_rng(seed), the draws taken in
    the order the deck writes its sources and their edges (so a deck's jitter is the same on every run)."""

    def __init__(self, rms, seed):
        if not (np.isfinite(rms) and rms >= 0):
            raise ValueError(f"jitter rms {rms!r} is not a finite number >= 0")
        self.rms, self.seed = float(rms), seed
        self.rng = np.random.default_rng(seed)
        self.draws = []

    def move(self, times):
        """The breakpoints `times` (0, then pairs t - EDGE/2, t + EDGE/2) with each pair moved by one draw; raises
        ValueError when they are not of that form or a move would put them out of order."""
        times = np.asarray(times, dtype=float)
        if len(times) % 2 != 1 or times[0] != 0.0:
            raise ValueError("jitter: breakpoints are not 0 and pairs of an edge's two ends")
        dt = self.rng.normal(0.0, self.rms, (len(times) - 1) // 2)
        self.draws.extend(dt.tolist())
        out = times.copy()
        out[1::2] += dt
        out[2::2] += dt
        if np.any(np.diff(out) <= 0) or out[1] <= 0:
            raise ValueError("jitter moved an edge past its neighbour or before t = 0")
        return out.tolist()


def driven_on(name, node, bits, t_first, period, vdd, cell, supply, ground, jitter=None):
    """deck.driven with the inverter on the nets `supply`, `ground` and its edges moved by `jitter` (Edges)."""
    times, values = deck.nrz_breakpoints(bits, t_first, period, vdd, invert=True)
    if jitter is not None:
        times = jitter.move(times)
    return deck.pwl(times, values, f"v{name}", f"{name}_in") + f"\nx{name} {name}_in {supply} {ground} {node} {cell}"




# ----------------------------------------------------------------------------------------------------------------
# The energy split: a meter in each block's supply

# The corners whose lane runs carry the meters (the energy rows are at tt). Those decks run without KLU: with the
# meters' 0 V sources, KLU stopped both of the lane's runs at tt (wire_scale 1 and 2) with "Timestep too small" at
# 208 ps (xdut.xrx.d) and 13 ps (a neighbour's tx_pulse), where the same deck without the meters, or with them and
# without KLU, ran (scratch reruns of bench lane's deck at tt, 0.6 ns).
METER_CORNERS = {"tt"}
AMP_METERED = {"rx_amp"}  # metered at every corner: the data and the clock rx_amp's supply current over the checked
# bits (rx_amp_current_ua, rxc_amp_current_ua), which their bias generators set from iref; those decks keep KLU.


def metered_cells(corner):
    """The cells whose supplies carry a meter in the lane's deck at `corner`: every block at METER_CORNERS (the
    energy split), the two rx_amp elsewhere (AMP_METERED)."""
    return deck.METERED_CELLS if corner in METER_CORNERS else AMP_METERED






def header_param(setup, name):
    """A .param of the corner's header (res_scale, cap_scale, wire_scale, vdd); raises ValueError when it is absent."""
    text = setup.header.read_text()
    m = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+0-9.eE]+)", text)
    if not m:
        raise ValueError(f"{setup.header}: no .param {name}")
    return float(m.group(1))


def line_capacitance(setup):
    """The data line's total capacitance at the corner (F): the trace's ground capacitance and its couplings to both
    neighbours, read from the generated channel netlist, and the two 150 fF bumps, all times line_cap_scale (the
    interposer's scale: deck.line_scales, the corner's cap_scale unless the run gives it)."""
    from . import channel
    caps = channel.netlist_caps(channel.read_netlist(deck.channel_netlist().read_text()))
    bump = re.search(r"\{([-+0-9.eE]+)f\*line_cap_scale\}", deck.bump_netlist().read_text())
    if not bump:
        raise ValueError(f"{deck.bump_netlist()}: no bump capacitance of the form {{Nf*line_cap_scale}}")
    nominal = caps["d"] + caps[("a", "d")] + caps[("b", "d")] + 2 * float(bump.group(1)) * 1e-15
    return nominal * deck.line_scales(setup.header.read_text(), str(setup.header))[1]




def run_lane(deck_text, info, path, minutes=60):
    """Runs the lane's deck (lane_deck); when ngspice stops on "Timestep too small" at its larger step, runs its
    retry_deck (TMAX, still with KLU) in its place, and when that stops too and the deck has a retry_sparse_deck
    (TMAX without KLU: the decks with KLU), that one. Returns (log text, retries: 0, 1 or 2); raises RuntimeError
    on any other failure or when the last retry fails too. The logs of the tries that stopped are kept as
    lane.first.log and lane.second.log."""
    tries = [deck_text] + [info[k] for k in ("retry_deck", "retry_sparse_deck") if info.get(k)]
    for k, text in enumerate(tries):
        try:
            return run_ngspice(text, path, minutes=minutes), k
        except RuntimeError as error:
            if "Timestep too small" not in str(error) or k == len(tries) - 1:
                raise
            path.with_suffix(".log").replace(path.with_suffix((".first", ".second")[k] + ".log"))


def string_levels(setup):
    """The resistor string's taps (vhi, vmid, vlo) at the corner, from an operating point of one tx_rstring."""
    lines = ["* tx_rstring taps at the corner", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             "vvdd vdd 0 {vdd}", "xstr vhi vmid vlo vdd 0 tx_rstring", ".control", "op", "print v(vhi) v(vmid) v(vlo)",
             ".endc", ".end"]
    text = run_ngspice("\n".join(lines), setup.folder / "string.sp", minutes=2)
    taps = []
    for name in ("vhi", "vmid", "vlo"):
        m = re.search(rf"v\({name}\)\s*=\s*(\S+)", text)
        if not m:
            raise RuntimeError(f"string.sp printed no v({name})")
        taps.append(float(m.group(1)))
    return tuple(taps)




# ----------------------------------------------------------------------------------------------------------------
# Each chiplet's supplies: its network, its level, its meters

SUPPLY_FILE = deck.ROOT / "benches" / "lib" / "supply.sp"  # hs_chiplet_supply
# The on-die nodes of each chiplet (its data supply, its clock supply, its ground) and the slice's ports behind the
# four meters, each a 0 V source from the on-die node to the port: what the slice draws, which the energy reads.
DIE_NODES = {"t": ("tdd", "tdc", "tss"), "r": ("rdd", "rdc", "rss")}
PORT_METERS = {"vddd_t": ("vmdd_t", "tdd", "pdd_t"), "vddc_t": ("vmdc_t", "tdc", "pdc_t"),
               "vddd_r": ("vmdd_r", "rdd", "pdd_r"), "vddc_r": ("vmdc_r", "rdc", "pdc_r")}
NEIGHBOUR_METER = "vmnb"  # the group's other lines' tx_driver copies, from the transmit die's data supply (vnb)
# The receive die's reference current: an ideal source from its clock supply (the bias's entry sits in the clock
# column) with IREF_ROUT_OHM across it, the output resistance of the die's reference (a mirror's output outside the
# slice). Stated, not simulated: 1 Mohm, a plain mirror output of the kit at 10 uA (its drain conductance about
# 1 uS). Its source is set so that the sum is IREF at the operating point (the ib diode's voltage from
# receive_states): the resistance adds only what the die's supply moves, 14 nA at 14 mV (0.14 % of IREF), where
# rx_amp's threshold moves some 0.5 mV a mV of the same supply directly.
IREF_ROUT_OHM = 1e6


def decap_cells(rail):
    """The kit's DECAPx10 cells on one supply of one die for the group (rail 'vddd' or 'vddc'): its share of the
    decoupling area's filled part (floorplan's DECAP_AREA_UM2, DECAP_FILL, DECAP_SPLIT) over the cell's LEF area."""
    area = sum(floorplan.DECAP_AREA_UM2.values()) * floorplan.DECAP_FILL * floorplan.DECAP_SPLIT[rail]
    return int(area // (floorplan.DECAP_CELL_UM[0] * floorplan.DECAP_CELL_UM[1]))


def decap_pf(rail):
    """The group's decoupling on one supply of one die, pF (before cap_scale): its cells times the cell's figure."""
    return round(decap_cells(rail) * floorplan.DECAP_CELL_FF * 1e-3, 3)


def decap_esr_ohm(rail):
    """Its series resistance: the cell's over its count in parallel (the die's grid between them is not counted)."""
    return round(floorplan.DECAP_CELL_ESR_OHM / decap_cells(rail), 5)


CHIPLET_SUPPLIES = ("vdd_tx", "vdd_rx")  # each chiplet's supply, when a run sets it (--at vdd_tx=V --at vdd_rx=V)


def chiplet_offsets_mv(header_text, vdd):
    """(vdd_tx - vdd, vdd_rx - vdd) in mV from the corner's header text: each the header's `.param vdd_tx` or
    `.param vdd_rx` (signoff writes them for `signoff sim ... --at vdd_tx=V --at vdd_rx=V`), 0 where the run does not give it. Raises ValueError
    on one given twice or not a positive number."""
    params = deck.header_params(header_text)
    out = []
    for name in CHIPLET_SUPPLIES:
        if name not in params:
            out.append(0.0)
            continue
        if len(params[name]) != 1:
            raise ValueError(f"header: .param {name} is given {len(params[name])} times")
        try:
            value = float(params[name][0])
        except ValueError:
            raise ValueError(f"header: .param {name} = {params[name][0]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"header: .param {name} = {params[name][0]} is not a positive number")
        out.append(round((value - vdd) * 1e3, 6))
    return tuple(out)


def chiplet_levels(setup):
    """(vdd_tx, vdd_rx): each chiplet's bench supply level, the corner's vdd moved by chiplet_offsets_mv (the run's
    `.param vdd_tx` / `.param vdd_rx` in the corner's header, where it sets them). Raises ValueError on a level
    outside 0.5 to 1.0 V, or on what chiplet_offsets_mv refuses."""
    offsets = chiplet_offsets_mv(setup.header.read_text(), setup.vdd)
    out = tuple(round(float(setup.vdd) + d / 1e3, 9) for d in offsets)
    for name, value in zip(CHIPLET_SUPPLIES, out):
        if not 0.5 <= value <= 1.0:
            raise ValueError(f"{name} = {value} V lies outside 0.5 to 1.0 V")
    return out


def slice_chiplets(text=None):
    """{instance of halswing_slice: 't' or 'r'}: the chiplet of each instance, by its supply port (the node before its
    ground: vddd_t, vddc_t on the transmit die, vddd_r, vddc_r on the receive die). Raises ValueError when an
    instance's supply is neither."""
    text = text if text is not None else (deck.ROOT / "spice" / "halswing_slice.sp").read_text()
    out, inside = {}, False
    for line in deck.joined_lines(text):
        words = line.split()
        if words[:2] == [".subckt", "halswing_slice"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "xX":
            if words[-3] in deck.SLICE_SUPPLIES:
                out[words[0].lower()] = words[-3][-1]
            elif words[-2] in ("vss_t", "vss_r"):  # a block on its die's ground alone (rx_vref, an RC)
                out[words[0].lower()] = words[-2][-1]
            else:
                raise ValueError(f"halswing_slice's {words[0]}: neither a supply nor a ground of the slice's ports")
    if not out:
        raise ValueError("no halswing_slice instance found")
    return out


def meter_chiplet(path, chiplets):
    """'t' or 'r': the chiplet of a block meter's path (xdut.INSTANCE....), from slice_chiplets; KeyError if unknown."""
    parts = path.lower().split(".")
    if len(parts) < 2 or parts[0] != "xdut" or not parts[-1].startswith("vpx"):
        raise ValueError(f"not a meter path under xdut: {path!r}")
    # the slice's own instance that holds it: the meter's own (xdut.vpxload: xload) or the first below xdut
    return chiplets["x" + parts[1][3:] if len(parts) == 2 else parts[1]]


def ripple_wave(t, f_hz, peak, t_low):
    """The ripple lane's sine on the transmit chiplet: -peak at t_low (cos), so that from there it rises to +peak
    half a period later; the receive chiplet's is its opposite."""
    return -peak * np.cos(2 * np.pi * f_hz * (np.asarray(t, dtype=float) - t_low))


def ripple_source(name, plus, minus, f_hz, peak, t_low, sign=+1):
    """A SIN source (ngspice SIN(VO VA FREQ TD THETA PHASE), PHASE in degrees) of sign x ripple_wave."""
    phase = (-90.0 if sign > 0 else 90.0) - 360.0 * f_hz * t_low
    phase = (phase + 180.0) % 360.0 - 180.0
    return f"{name} {plus} {minus} sin(0 {peak:.6g} {f_hz:.6g} 0 0 {phase:.6f})"


def supply_network(vdd_tx, vdd_rx, ripple=None, t_low=0.0):
    """The deck lines of both chiplets' networks: each chiplet's bench supply (an ideal source at its level, with
    the ripple's sine in series when `ripple` = (f_hz, peak_v): the transmit chiplet's ripple_wave, the receive
    chiplet's its opposite), its hs_chiplet_supply (the receive die's data supply at share 8: one bit of eight),
    the four port meters, and `.ic` lines that start the on-die nodes, the decoupling and the networks' inner nodes
    at the level the bench holds at t = 0 (the networks carry no current at DC but the dies' own, whose IR drop,
    under 1 mV, is left out; the inductors start at 0 A). Returns (lines, {chiplet: level at t = 0})."""
    lines, at0 = [], {}
    for side, level, share, sign in (("t", vdd_tx, 1, +1), ("r", vdd_rx, 8, -1)):
        dd, dc, ss = DIE_NODES[side]
        lines.append(f"vb{side} b{side}s 0 {level:.6g}")
        if ripple:
            f_hz, peak = ripple
            lines.append(ripple_source(f"vrip{side}", f"b{side}", f"b{side}s", f_hz, peak, t_low, sign))
            v0 = level + sign * float(ripple_wave(0.0, f_hz, peak, t_low))
        else:
            lines.append(f"vrip{side} b{side} b{side}s 0")
            v0 = level
        at0[side] = v0
        lines.append(f"xs{side} b{side} 0 {dd} {dc} {ss} hs_chiplet_supply share_d={share}")
        inner = [f"xs{side}.{n}" for n in ("pd1", "pd2", "pd3", "ed", "pc1", "pc2", "pc3", "ec")]
        lines.append(".ic " + " ".join(f"v({n})={v0:.6g}" for n in [dd, dc] + inner))
        lines.append(".ic " + " ".join(f"v({n})=0" for n in [ss] + [f"xs{side}.{k}" for k in ("ps1", "ps2", "ps3")]))
    for port, (meter, die, net) in PORT_METERS.items():
        lines.append(f"{meter} {die} {net} 0")
        lines.append(f".ic v({net})={at0[port[-1]]:.6g}")
    return lines, at0


@dataclass(frozen=True)
class Ripple:
    """The ripple lane's stimulus (lane_deck's ripple): a sine of peak_v on each chiplet's bench supply at f_hz, the
    two chiplets in opposite phase (ripple_wave), and jitter_s rms of random jitter on every bench edge from
    numpy's default_rng(seed) (Edges)."""
    f_hz: float
    peak_v: float = 0.014
    jitter_s: float = 0.5e-12
    seed: int = 20261223

    def __post_init__(self):
        for name in ("f_hz", "peak_v", "jitter_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise ValueError(f"Ripple.{name} = {value!r} is not a finite number >= 0")
        if not self.f_hz > 0:
            raise ValueError(f"Ripple.f_hz = {self.f_hz!r} is not positive")


def rx_setup(setup, level):
    """`setup` with its header's vdd at `level` (a copy of the header in its folder, header_rx.spice), for the
    receive die's start states (deck.receive_states holds its supply at {vdd}); `setup` itself when equal."""
    if abs(level - setup.vdd) < 1e-9:
        return setup
    text = setup.header.read_text()
    new, n = re.subn(r"^(\.param[ \t]+vdd[ \t]*=[ \t]*)\{?[ \t]*[-+0-9.eE]+[ \t]*\}?", lambda m: f"{m.group(1)}{level:.6g}", text, flags=re.M)
    if n != 1:
        raise ValueError(f"{setup.header}: expected one .param vdd=VALUE, found {n}")
    path = setup.folder / "header_rx.spice"
    path.write_text(new)
    return dataclasses.replace(setup, header=path, vdd=level)


def die_code_nets(code, high, low):
    """deck.code_nets with the code's 1 on `high` and its 0 on `low` (a register's static outputs on its die)."""
    return " ".join(high if bit else low for bit in deck.code_bits(code))


# ----------------------------------------------------------------------------------------------------------------
# The lane.

@dataclass
class Pattern:
    """The lane's bits: a preamble (not counted), then the checked bits (`prbs` bits of PRBS7, then `ones` ones and
    `zeros` zeros: 383 by default), then a tail for the latency: the run ends 13 to 16 UI (1.6 ns or more) after
    the last checked bit's window opens, and the lane's latency was 685 ps at tt (bench lane); a latency beyond the
    tail shows as bits_checked below 383 (align), never as a silent pass."""

    preamble: int = 16  # every line starts at its settled level: the preamble gives the line its history (the
    # channel's memory is 8 UI, the keeper's time constant about 20 bits); 32 before the settled start
    tail: int = 12
    prbs: int = 255
    ones: int = 64
    zeros: int = 64
    first: int = 0   # a segment of the checked bits: from checked bit `first`, `count` of them (0: to the end)
    count: int = 0

    def whole(self):
        """The sequence of the whole run: (preamble, checked bits, tail)."""
        checked = measure.lane_pattern(self.prbs, self.ones, self.zeros)
        start = measure.prbs7(127)[-self.preamble:] if self.preamble <= 127 else measure.prbs7(self.preamble)
        tail = measure.prbs7(self.tail, state=0x35)
        return start.astype(np.uint8), checked.astype(np.uint8), tail.astype(np.uint8)

    def bits(self):
        """(bits sent, n_pre, n_checked) of the run or of its segment: a segment sends the `preamble` bits that
        come before its first checked bit in the whole run (so its line carries the same history) and the
        `tail` bits that come after its last."""
        start, checked, tail = self.whole()
        count = self.count or len(checked) - self.first
        if not (0 <= self.first and self.first + count <= len(checked) and count > 0):
            raise ValueError(f"segment {self.first} + {count} lies outside the {len(checked)} checked bits")
        seq = np.concatenate([start, checked, tail])
        return seq[self.first:self.first + self.preamble + count + self.tail], self.preamble, count

    def n_prbs(self):
        """The segment's checked bits that are PRBS7 (the first `prbs` of the whole run's checked bits)."""
        count = self.bits()[2]
        return int(np.clip(self.prbs - self.first, 0, count))

    def segments(self, k):
        """The run as k segments of nearly equal length (each with its own preamble and tail), each starting on a
        multiple of 4 bits, so that every bit goes through the same branch of tx_mux4 (txd_i carries bits 4m + i)
        as in the whole run."""
        n = len(self.whole()[1])
        edges = [0] + [4 * round(i * n / k / 4) for i in range(1, k)] + [n]
        return [dataclasses.replace(self, first=a, count=b - a) for a, b in zip(edges[:-1], edges[1:])]


# V: the line's swing assumed for the start when `levels` gives none. A scratch run of the lane's transmit half
# (transistors, 512 bits from the keepers' taps) read 31 mV on the data line at tt, code 6 (37 mV at ss, code 7;
# the clock line 16 mV at tt, 30 mV at ss).
DEFAULT_SWING = 0.03


def start_levels(levels, vdd):
    """Checks a `levels` dict and returns (data level, clock level, data swing, clock swing) in volts.
    Needs 'data' and 'clock': the settled levels, the eye's centre at the receiver bump (halfway between the mean
    1 level and the mean 0 level at the eye's centre phase), between 0 and vdd. 'data_swing' and 'clock_swing'
    are optional (DEFAULT_SWING when absent): the difference of those two means, the step a line holds between
    bits, which is far below its peak-to-peak (the far end's overshoot and ringing)."""
    if not isinstance(levels, dict):
        raise ValueError(f"levels must be a dict with 'data' and 'clock', not {levels!r}")
    out = []
    for key, default in (("data", None), ("clock", None), ("data_swing", DEFAULT_SWING), ("clock_swing", DEFAULT_SWING)):
        value = levels.get(key, default)
        if value is None:
            raise ValueError(f"levels has no {key!r}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"levels[{key!r}] = {value!r} is not a number") from None
        if not (np.isfinite(value) and 0 < value < vdd):
            raise ValueError(f"levels[{key!r}] = {value!r} lies outside (0, vdd = {vdd})")
        out.append(value)
    return tuple(out)


def neighbour_bits(n, lead=8, offset=0):
    """Each neighbour's bits, indexed like the data bits: bits[name][k] is held at the neighbour's driver input
    (its kit inverter's output) from t_start + k*UI, when data bit k's mux window opens. The neighbours start
    `lead` bits before t_start (from t = 0); their PRBS7 states are NEIGHBOURS'. A segment that starts `offset`
    bits into the whole run's bits takes its neighbours' sequences from there on, as they run in the whole run."""
    return {name: measure.prbs7(n + lead + offset, state=state)[lead + offset:] for name, state in NEIGHBOURS}


def neighbour_drive(n, lead=8, offset=0, lines=NEIGHBOURS):
    """The neighbours' bits (or those of `lines`, e.g. GROUP_LINES) from t = 0 (lead bits before t_start), as their
    kit inverters are driven."""
    return {name: measure.prbs7(n + lead + offset, state=state)[offset:] for name, state in lines}


def whole_run(pattern=None, t_start=8 * UI):
    """info of the whole run (bits, n_pre, n_checked, n_prbs, neighbours, t_start) as one deck would send it: what
    the model is compared on when the lane runs as segments."""
    pattern = dataclasses.replace(pattern or Pattern(), first=0, count=0)
    bits, n_pre, n_checked = pattern.bits()
    return dict(bits=bits, n_pre=n_pre, n_checked=n_checked, n_prbs=pattern.n_prbs(), t_start=t_start,
                neighbours=neighbour_bits(len(bits), int(round(t_start / UI))))


HOLD_R = 1e3  # ohm: how the start-state deck holds each pad at its start level (against the keeper's 150 kohm)
START_SUPPLIES = ("vddd", "vddc", "vbench", "vnb", "chi")  # the start decks' ideal DC sources, each from {vdd}
# The shunts from every node to ground that each transmitter's operating point tries in turn (None: none) while
# ngspice finds no operating point (gmin stepping, source stepping and its transient op all failing). Every node
# that a device drives moves by far less than a microvolt under them; what they set is the nodes between two off
# devices, which only leakage holds (tx_drive's legs at a code whose switches are off, tx_mux4's stacks): 1e12 ohm
# (1 pA at 1 V) is above that leakage at a cold slow corner, so those nodes sit where the shunt and the leakage
# balance, and are rewritten by the first edge that switches their devices. The failure each shunt answers, and
# what the bench starts read over the whole range, are in the design failures' notes (the transistor lane).
START_SHUNTS = (None, 1e12, 1e10)


def element_nodes(line):
    """The nodes of one SPICE element line (continuations joined): a subcircuit instance's words between its name
    and its subcircuit (parameters name=value left out), a device's four, a two-terminal element's two. Raises
    ValueError on any other line."""
    words = [w for w in line.split() if "=" not in w]
    if not words:
        raise ValueError("an empty element line")
    kind = words[0][0].lower()
    if kind == "x" and len(words) >= 3:
        return words[1:-1]
    if kind == "n" and len(words) >= 6:
        return words[1:5]
    if kind in "vrci" and len(words) >= 3:
        return words[1:3]
    raise ValueError(f"not an element line with its nodes: {line[:80]!r}")


def independent_parts(blocks, held=("0",) + START_SUPPLIES):
    """Groups of `blocks` (each a text of one or more element lines) that share no node but those that ideal sources
    hold (`held`): the start deck's parts whose operating points do not depend on each other. Returns lists of
    block indices, ordered by their first block."""
    parent = list(range(len(blocks)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    owner = {}
    for i, text in enumerate(blocks):
        for line in deck.joined_lines(text):
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            for node in element_nodes(line):
                node = node.lower()
                if node in held:
                    continue
                if node in owner:
                    parent[root(i)] = root(owner[node])
                else:
                    owner[node] = i
    groups = {}
    for i in range(len(blocks)):
        groups.setdefault(root(i), []).append(i)
    return sorted(groups.values(), key=lambda g: g[0])


def transmit_start(setup, stimulus, drivers, pads, name="tx_start", supplies=None):
    """The transmitters' state at t = 0 as `.ic` lines: operating points of the lane's transmit half alone (which
    converge, unlike the whole lane's) with the same stimulus at t = 0, each pad held at its start level through
    HOLD_R from a source (only in these decks, which compute the start; the lane holds no pad). Without it the
    drivers start from 0 V inside: tx_pulse's pg at 0 V turns tx_drive's pull-up on, and a scratch run of the lane
    at tt read both pads 50 mV up within 80 ps and the data line's level 16 mV high over the first 32 bits.
    The transmit half is solved as its independent parts (independent_parts: the data transmitter, the clock
    transmitter, the neighbours with their shared string, each with its stimulus and pad holds), one deck each,
    {name}_{k}.sp: they share only ideal sources, so their operating points are those of the one deck, and a part
    that needs a stronger way there does not hold the others to it (at ss, 0 C, 0.665 V the one deck failed in every
    way ngspice has, where the data transmitter alone converged by source stepping and the other two by gmin
    stepping). Each part tries START_SHUNTS in turn; a failed try's log is kept as {name}_{k}.tryN.log.
    `stimulus`: deck texts of the sources and kit inverters; `drivers`: instance lines of the transmit blocks, whose
    names the lane uses too; `pads`: {pad net: start level}; `supplies`: {net: volts} of the ideal DC sources that hold
    the transmit die's supplies (default START_SUPPLIES at {vdd}). Returns `.ic` lines for every node the operating points
    print but the pads, the sources' own nodes and the devices' internal nodes (names with '#'); raises
    RuntimeError when a part finds no operating point with any shunt."""
    supplies = supplies or {n: "{vdd}" for n in START_SUPPLIES}
    head = [deck.includes(setup, True)] + [f"vs_{n} {n} 0 {v if isinstance(v, str) else format(v, '.6g')}"
                                           for n, v in supplies.items()]
    holds = [f"rhold{k} {pad} hold{k} {HOLD_R:g}\nvhold{k} hold{k} 0 {level:.4f}" for k, (pad, level) in enumerate(pads.items())]
    blocks = list(stimulus) + list(drivers) + holds
    n_driven = len(stimulus)
    texts = []
    parts = [g for g in independent_parts(blocks, held=("0",) + tuple(supplies)) if any(n_driven <= i < n_driven + len(drivers) for i in g)]
    for k, group in enumerate(parts):
        part_deck = f"{name}_{k}.sp"
        for j, rshunt in enumerate(START_SHUNTS):
            lines = [f"* {name}, part {k}: the lane's transmit half at t = 0 (operating point)"]
            lines += ([f".option rshunt={rshunt:g}"] if rshunt else []) + head + [blocks[i] for i in group]
            lines += [".control", "op", "print all", ".endc", ".end"]
            try:
                texts.append(run_ngspice("\n".join(lines), setup.folder / part_deck, minutes=10))
                break
            except RuntimeError:
                if j == len(START_SHUNTS) - 1:
                    raise
                log = (setup.folder / part_deck).with_suffix(".log")
                if log.exists():
                    log.replace(log.with_suffix(f".try{j}.log"))
    return start_ic_lines("\n".join(texts), pads, name, held=tuple(supplies))


# The start decks' nodes that sit inside halswing_slice in the lane: the transmit blocks xtx, xtxc and the taps' xtaps
# (their inner nodes), and the slice's own columns' taps (its inner nets).
INNER_PREFIXES = ("xtx.", "xtxc.", "xtaps.")
INNER_NETS = {f"s{t}{k}" for t in "hml" for k in (DATA_COLUMN, 4)}


def start_ic_lines(text, pads, name="tx_start", held=START_SUPPLIES):
    """`.ic` lines from the `print all` of transmit_start's operating point (see there); nodes of the transmit
    blocks xtx, xtxc and xtaps become xdut.xtx..., xdut.xtxc..., xdut.xtaps..., and the slice's own columns' taps
    (INNER_NETS) xdut.sh0 ..., as they sit inside halswing_slice in the lane."""
    skip = set(pads) | set(held) | {f"hold{k}" for k in range(len(pads))}
    values = {}
    for m in re.finditer(r"^\s*([A-Za-z][^\s=#()]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        node, value = m.group(1).lower(), float(m.group(2))
        if node in skip or node.endswith("_in"):
            continue
        values[node] = value
    if not any(node.startswith("xtx.") for node in values) or not any(node.startswith("xtxc.") for node in values):
        raise RuntimeError(f"{name}.sp printed no node of the data or the clock transmitter")
    out = []
    names = [(("xdut." + n) if n.startswith(INNER_PREFIXES) or n in INNER_NETS else n, v) for n, v in sorted(values.items())]
    for k in range(0, len(names), 8):
        out.append(".ic " + " ".join(f"v({n})={v:.5g}" for n, v in names[k:k + 8]))
    return out




def lane_deck(setup, codes, taps, pattern=Pattern(), levels=None, t_start=8 * UI, ripple=None):
    """The whole lane's deck; bit n occupies the mux window [t_start + n*UI, t_start + (n+1)*UI).

    codes = {'dtc', 'ctc', 'drc', 'crc'} (0..12 each); taps = the string's (vhi, vmid, vlo); levels = the settled
    line levels at those codes, {'data': V, 'clock': V} and optionally 'data_swing', 'clock_swing' (see
    start_levels), from the block simulations at the corner.
    The run starts from initial conditions (uic), not from an operating point: ngspice finds no DC solution of the
    whole lane (its flops, latches and the line's high-impedance DC path). With `levels`, every line, its bumps,
    pads and the channel's inner nodes start at its settled level plus or minus half its swing for the first bit it
    sends: the data line and its neighbours (at the data code, so at the data level) by their first bits, the clock
    line high (txclk starts high); the channels' T lines start charged at the same levels (channel_with_ic), and
    the transmitters (tx_slice, tx_clock and the neighbours' tx_driver copies, with their stimulus) in their state
    at t = 0 (transmit_start). A scratch run of the lane at tt, codes 6, so started: the eye centre at the bump over
    the first 64 checked bits 1.1 mV from that over the last 64 PRBS bits (level_drift_mv). Without `levels` they start at the keeper's taps (vhi or vlo by the first bit),
    from which the data line takes some 100 bits to settle, longer than the 40 bits before the first checked one
    (a scratch run of the lane at ss, code 6: the eye centre at the bump read 370 mV over bits 0-39, 333 over 40-79,
    309 over 80-119 and 301 mV from bit 120 on; scratch runs of the lane's transmit half from the taps: the level
    within 3 mV of its last value after 96 bits at tt, ss and ff). Every other node starts at 0 V and settles in
    the 8 UI before bit 0 and the preamble.
    info: 'bits' (all sent, preamble and tail included), 'n_pre', 'n_checked', 'n_prbs' (the checked PRBS bits),
    't_start', 't_end', 'neighbours' (neighbour_bits), 'neighbour_lines' (which line each neighbour sits beside),
    'start' (the start levels used, V), 'probes'."""
    vdd = setup.vdd
    bits, n_pre, n_checked = pattern.bits()
    n = len(bits)
    nb = -(-n // 4) * 4
    bits = np.concatenate([bits, np.zeros(nb - n, dtype=np.uint8)])
    t_end = t_start + nb * UI + 4 * UI
    lead = int(round(t_start / UI))
    nbr_all = neighbour_drive(nb, lead, pattern.first)
    nbr_all.update(neighbour_drive(nb, lead, pattern.first, GROUP_LINES))
    first = {name: int(nbr_all[name][0]) for name, _ in NEIGHBOURS + GROUP_LINES}
    first["data"], first["clock"] = int(bits[0]), 1  # txclk starts high
    if levels is None:
        vhi, _, vlo = taps
        start = {key: (vhi if bit else vlo) for key, bit in first.items()}
    else:
        v_data, v_clock, s_data, s_clock = start_levels(levels, vdd)
        at = lambda level, swing, bit: level + (0.5 if bit else -0.5) * swing
        start = {key: at(v_data, s_data, bit) for key, bit in first.items()}
        start["clock"] = at(v_clock, s_clock, first["clock"])
    metered = setup.corner in METER_CORNERS and ripple is None
    cells = metered_cells(setup.corner) if ripple is None else AMP_METERED
    vdd_tx, vdd_rx = chiplet_levels(setup)
    jitter = Edges(ripple.jitter_s, ripple.seed) if ripple is not None else None
    t_low = t_start + n_pre * UI  # the checked bits' first window: the transmit chiplet's ripple at -peak there
    tdd, tdc, tss = DIE_NODES["t"]
    rdd, rdc, rss = DIE_NODES["r"]
    lines = ["* halswing lane: one data bit and its forwarded clock at 8 Gb/s, each chiplet on its own supply network",
             deck.includes(setup, True, metered=cells), f'.include "{SUPPLY_FILE}"']
    net_lines, at0 = supply_network(vdd_tx, vdd_rx, None if ripple is None else (ripple.f_hz, ripple.peak_v), t_low)
    lines += net_lines
    # The group's other lines' drivers draw from the transmit die's data supply through their own meter (vnb).
    lines.append(f"{NEIGHBOUR_METER} {tdd} vnb 0")
    lines.append(f".ic v(vnb)={at0['t']:.6g}")
    # The receive die's reference current (IREF_ROUT_OHM): its source less what the resistance carries at the
    # operating point, so that iref takes IREF there.
    dtc, ctc, drc, crc = (codes[key] for key in ("dtc", "ctc", "drc", "crc"))
    states = deck.receive_states(rx_setup(setup, at0["r"]), (drc, crc)) if levels is not None else None
    v_ib = states[drc]["ib"] if states else at0["r"] / 2
    i_src = deck.IREF - (vdd_rx - v_ib) / IREF_ROUT_OHM
    lines += [f"iiref {rdc} iref {i_src:.6g}", f"riref {rdc} iref {IREF_ROUT_OHM:g}"]
    tx_supply = {"data": (tdd, tss), "clock": (tdc, tss)}
    lines += serial_stimulus(bits, t_start, t_end, vdd_tx, supply=tx_supply, jitter=jitter)
    tx_codes = lambda c: die_code_nets(c, tdd, tss)
    rx_codes = lambda c: die_code_nets(c, rdd, rss)
    lines.append(f"xdut txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 txclk {tx_codes(dtc)} {tx_codes(ctc)} {tss} txpad txcpad"
                 f" txrpad\n+ rxpad rxcpad rxrpad {rx_codes(drc)} {rx_codes(crc)} rxd0 rxd1 rxd2 rxd3 rxck2"
                 f"\n+ {TAP_PORTS} iref pdd_t pdc_t {tss} pdd_r pdc_r {rss} halswing_slice")
    # The interposer: bump, channel, bump for the data line and for the clock line, each between two neighbours.
    # The channels are hs_channel_ic (channel_with_ic), their T lines started at the lines' start levels. The bumps'
    # pads and the channel's ground are the interposer's (the bench's ground).
    channel_ic = setup.folder / "channel_ic.spice"
    channel_ic.write_text(deck.channel_with_ic(deck.channel_netlist().read_text()))
    lines.append(f'.include "{channel_ic}"')
    lines += ["xbtd txpad 0 hs_bump", "xbrd rxpad 0 hs_bump", "xbtc txcpad 0 hs_bump", "xbrc rxcpad 0 hs_bump",
              "xchd txpad rxpad na_t na_r nb_t nb_r 0 hs_channel_ic"
              f" vd={start['data']:.4f} va={start['na']:.4f} vb={start['nb']:.4f}",
              "xchc txcpad rxcpad nc_t nc_r nd_t nd_r 0 hs_channel_ic"
              f" vd={start['clock']:.4f} va={start['nc']:.4f} vb={start['nd']:.4f}"]
    # The forwarded reference: the string's vmid from halswing_slice's txrpad over its bumps and shielded trace to
    # rxrpad (benches/lib/refline.sp), started at the string's vmid (it carries no current at DC).
    lines += ["xbtr txrpad 0 hs_bump", "xbrr rxrpad 0 hs_bump", "xrl txrpad rxrpad 0 hs_refline"]
    lines.append(".ic " + " ".join(f"v({n})={taps[1]:.5f}" for n in REF_NODES))
    # The group's three other lines on a third copy of the channel, started like the neighbours.
    lines.append("xchg gd_t gd_r ga_t ga_r gb_t gb_r 0 hs_channel_ic"
                 f" vd={start['gd']:.4f} va={start['ga']:.4f} vb={start['gb']:.4f}")
    # Neighbours and the group's other lines: tx_driver copies on the transmit die's data supply (vnb, metered apart),
    # fed full-rate PRBS7 of their own phase through kit inverters on the same die, with bumps at both ends and a
    # receiver's load at the far end (NEIGHBOUR_RX_C), each keeper on its column's taps (COLUMNS) through the
    # column's drop (tx_slice's 8 um of M2 on each tap).
    for name, _ in NEIGHBOURS + GROUP_LINES:
        col = COLUMNS[name]
        lines += [driven_on(f"{name}a", f"{name}a", nbr_all[name], t_start - lead * UI, UI, vdd_tx, "INVx4_ASAP7_75t_R",
                            tdd, tss, jitter),
                  f"x{name}drv {name}a {name}_t {tx_codes(dtc)} {tss} {column_taps(col)} vnb {tss} tx_driver",
                  f"x{name}bt {name}_t 0 hs_bump", f"x{name}br {name}_r 0 hs_bump",
                  deck.neighbour_rx_load(f"c{name}rx", f"{name}_r")]
        lines += [f"c{name}w{t} s{t}{col} {tss} {floorplan.load('tx_slice', tap)}" for t, tap in zip("hml", ("vhi", "vmid", "vlo"))]
    # The deserialiser's inputs, on the receive die's data supply.
    for out in ("rxd0", "rxd1", "rxd2", "rxd3", "rxck2"):
        lines.append(f"xl{out} {out} {rdd} {rss} l{out} INVx1_ASAP7_75t_R")
    probes = ["v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)", "v(rxck2)", "v(rxpad)", "v(txpad)", "v(rxcpad)",
              FLOP_PROBES["d"], FLOP_PROBES["ck"], FLOP_PROBES["ckb"], "v(xdut.xrx.ao)", "v(xdut.xrx.dr)"]
    probes += [f"i({meter})" for meter, _, _ in PORT_METERS.values()] + [f"i({NEIGHBOUR_METER})"]
    probes += [f"v({n})" for side in "tr" for n in DIE_NODES[side]]
    probes += [f"i(v.{p})" for p, (cell, _) in deck.meter_paths().items() if cell in cells]
    lines += deck.line_initial_conditions("xchd", {"d": ("txpad", "rxpad"), "a": ("na_t", "na_r"), "b": ("nb_t", "nb_r")},
                                     {"d": start["data"], "a": start["na"], "b": start["nb"]})
    lines += deck.line_initial_conditions("xchc", {"d": ("txcpad", "rxcpad"), "a": ("nc_t", "nc_r"), "b": ("nd_t", "nd_r")},
                                     {"d": start["clock"], "a": start["nc"], "b": start["nd"]})
    lines += deck.line_initial_conditions("xchg", {"d": ("gd_t", "gd_r"), "a": ("ga_t", "ga_r"), "b": ("gb_t", "gb_r")},
                                     {"d": start["gd"], "a": start["ga"], "b": start["gb"]})
    if levels is not None:
        # The transmitters start in their state at t = 0 with the pads at their start levels (transmit_start), their
        # die's supplies held by ideal sources at the level the network starts at (its IR drop left out).
        stimulus = serial_stimulus(bits, t_start, t_end, vdd_tx, supply=tx_supply)
        drivers = [f"xtx txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 {tx_codes(dtc)} {tss} txpad {column_taps(DATA_COLUMN)} {tdd} {tss} tx_slice",
                   f"xtxc txclk {tx_codes(ctc)} {tss} txcpad {column_taps(4)} {tdc} {tss} tx_clock",
                   f"xtaps {' '.join(column_taps(k) for k in range(9))} {tdc} {tss} tx_taps"]
        for name, _ in NEIGHBOURS + GROUP_LINES:
            stimulus.append(driven_on(f"{name}a", f"{name}a", nbr_all[name], t_start - lead * UI, UI, vdd_tx,
                                      "INVx4_ASAP7_75t_R", tdd, tss))
            drivers.append(f"x{name}drv {name}a {name}_t {tx_codes(dtc)} {tss} {column_taps(COLUMNS[name])} vnb {tss} tx_driver")
        pads = {"txpad": start["data"], "txcpad": start["clock"]}
        pads.update({f"{name}_t": start[name] for name, _ in NEIGHBOURS + GROUP_LINES})
        lines += transmit_start(setup, stimulus, drivers, pads,
                                supplies={tdd: at0["t"], tdc: at0["t"], "vnb": at0["t"], tss: 0.0})
        # The receivers' bias and local rails in their operating state at their codes (receive_states, at the
        # receive die's level).
        lines += deck.receive_ic(states, {"xdut.xrx.xamp": (drc, "iref"), "xdut.xrxc.xamp": (crc, "iref")})
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage",
               "wrdata lane.dat " + " ".join(probes), ".endc", ".end"]
    tmax = LANE_TMAX_CORNER.get(setup.corner, LANE_TMAX)
    # (no retry where the first form already takes TMAX)
    solver = [] if metered else [deck.KLU]  # KLU with the meters stopped at tt ("Timestep too small", xdut.xrx.d)
    retry = "\n".join(lines + solver + [f".tran 1p {t_end:.4e} 0 {deck.TMAX:.3g} uic"] + control) if tmax > deck.TMAX else None
    # With KLU and the supply networks' 0 V meters (the slice's ports, vmnb), ngspice stopped bench lane's deck at ff
    # with doubled wires 0.19 ns in, at the larger step and at TMAX (the design failures, "The two chiplets on their
    # own supplies, in this tree"): the last try is the deck at TMAX without KLU.
    sparse = "\n".join(lines + [f".tran 1p {t_end:.4e} 0 {deck.TMAX:.3g} uic"] + control) if solver else None
    lines += solver + [f".tran 1p {t_end:.4e} 0 {tmax:.3g} uic"] + control
    neighbours = neighbour_bits(n, lead, pattern.first)
    return "\n".join(lines), dict(bits=bits[:n], n_pre=n_pre, n_checked=n_checked, n_prbs=pattern.n_prbs(),
                                  first=pattern.first,
                                  retry_deck=retry, retry_sparse_deck=sparse,
                                  t_start=t_start, t_end=t_end, probes=probes, neighbours=neighbours,
                                  neighbour_lines={"na": "data a", "nb": "data b", "nc": "clock a", "nd": "clock b"},
                                  start=start, levels=None if levels is None else dict(levels),
                                  vdd_tx=vdd_tx, vdd_rx=vdd_rx, t_low=t_low, ripple=ripple,
                                  jitter_draws=None if jitter is None else list(jitter.draws))




# ----------------------------------------------------------------------------------------------------------------
# Where the flops sample: the clocks' high times and each flop's sampling edge against the data's crossings.

# The flops' own pins in the slice. Both rx_saff of rx_slice take d from xdut.xrx.d (rx_slice's net d, the data's
# matched buffer's output); the ck flop (xdut.xrx.xsa) takes its clock pin from halswing_slice's net ck_0 (xdut.ck_0)
# and the ckb flop (xdut.xrx.xsb) from ckb_0 (xdut.ckb_0): the group's clock spine (rx_spine) at the data bit's own
# column 0, its far tap, where its pins sit (via stacks, no length), 80 um of M6 from rx_clock's rx_clkbuf outputs. rx_saff samples d at
# the rising edge of its ck pin (its schematic text): the ck flop at ck's rising edges, the ckb flop at ckb's rising
# edges (ck's falling edges, as rx_clkbuf makes them).
FLOP_PROBES = {"d": "v(xdut.xrx.d)", "ck": f"v(xdut.ck_{DATA_COLUMN})", "ckb": f"v(xdut.ckb_{DATA_COLUMN})"}
CLOCK_PERIOD = 2 * UI  # the forwarded clock at the flops: 4 GHz


def edge_times(t, v, threshold, direction, t0, t1):
    """Times in [t0, t1] where v crosses `threshold` upward (direction > 0) or downward (direction < 0), linearly
    interpolated between samples; ValueError on a garbled trace or a window outside the record."""
    t, v = measure._trace(t, v)
    measure._window(t, t0, t1)
    high = v > threshold
    k = np.nonzero(high[1:] != high[:-1])[0]
    k = k[high[k + 1]] if direction > 0 else k[~high[k + 1]]
    tc = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[(tc >= t0) & (tc <= t1)]


def missing_pulses(rises, t0, t1, period=CLOCK_PERIOD):
    """Clock pulses that did not cross the threshold in [t0, t1], from the rising edges that did: a gap of n periods
    between two rising edges lacks n - 1 pulses (n rounded), and the window's ends lack floor(gap / period) each
    (no edge at all: floor of the window over the period)."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if len(rises) == 0:
        return int(np.floor((t1 - t0) / period))
    gaps = np.diff(rises)
    inner = int(np.sum(np.maximum(np.round(gaps / period) - 1, 0)))
    return inner + int(np.floor((rises[0] - t0) / period)) + int(np.floor((t1 - rises[-1]) / period))


def sampling_margins(segments, vdd):
    """Where each flop takes its bit, over segments = [dict(t, d, ck, ckb, w0, w1, r0), ...] pooled (each segment's
    checked window at the flop input [w0, w1]; the data's crossings are read from r0 to the end of its record).
    At vdd/2 on every node (the flop's own offset is not counted):
      {clk}_high_mean_ps, _min_ps, _max_ps   the clock's high time: each rising edge in a window to the falling edge
                                             after it (clk = ck, ckb)
      {clk}_flop_after_ps                    the {clk} flop (sampling at {clk}'s rising edge): least time from the
                                             data's last crossing before a sampling edge in a window to that edge
      {clk}_flop_before_ps                   least time from a sampling edge to the data's next crossing
      {clk}_flop_edges                       sampling edges in the windows
      {clk}_missing_pulses                   pulses missing from the windows (missing_pulses)
      {clk}_flop_open_after, _open_before    sampling edges with no data crossing before (after) them in the record:
                                             they bound nothing on that side and are left out of that least time
    A clock with no rising edge in any window prints its edges (0) and missing pulses only; a clock whose edges all
    lack a crossing on one side, or whose rising edges have no falling edge after them, raises ValueError, as do a
    garbled trace and a window outside its record."""
    if not segments:
        raise ValueError("sampling_margins: no segment")
    out = {}
    for clk in ("ck", "ckb"):
        highs, after, before = [], [], []
        edges = missing = open_after = open_before = 0
        for s in segments:
            t, w0, w1, r0 = s["t"], s["w0"], s["w1"], s["r0"]
            d_cross = np.sort(measure.crossings(t, s["d"], vdd / 2, r0, t[-1]))
            rises = edge_times(t, s[clk], vdd / 2, +1, w0, w1)
            falls = edge_times(t, s[clk], vdd / 2, -1, w0, t[-1])
            missing += missing_pulses(rises, w0, w1)
            edges += len(rises)
            for tr in rises:
                later = falls[falls > tr]
                if len(later):
                    highs.append(later[0] - tr)
                k = np.searchsorted(d_cross, tr)  # d_cross[k-1] <= tr < d_cross[k]
                if k > 0:
                    after.append(tr - d_cross[k - 1])
                else:
                    open_after += 1
                if k < len(d_cross):
                    before.append(d_cross[k] - tr)
                else:
                    open_before += 1
        out[f"{clk}_flop_edges"], out[f"{clk}_missing_pulses"] = edges, missing
        out[f"{clk}_flop_open_after"], out[f"{clk}_flop_open_before"] = open_after, open_before
        if edges == 0:
            continue
        if not highs:
            raise ValueError(f"{clk}: no rising edge in the windows has a falling edge after it: no high time")
        if not after or not before:
            raise ValueError(f"{clk} flop: no sampling edge has a data crossing {'before' if not after else 'after'} it")
        highs = np.array(highs)
        out[f"{clk}_high_mean_ps"] = 1e12 * float(highs.mean())
        out[f"{clk}_high_min_ps"] = 1e12 * float(highs.min())
        out[f"{clk}_high_max_ps"] = 1e12 * float(highs.max())
        out[f"{clk}_flop_after_ps"] = 1e12 * float(min(after))
        out[f"{clk}_flop_before_ps"] = 1e12 * float(min(before))
    return out


# The four sampling margins (sampling_margins) and the code least_margin_which prints for each.
MARGIN_KEYS = {"ck_flop_after_ps": 1, "ck_flop_before_ps": 2, "ckb_flop_after_ps": 3, "ckb_flop_before_ps": 4}


def least_margin(figures):
    """(the least of the four sampling margins in ps, its code in MARGIN_KEYS: 1 ck flop after the data's crossing,
    2 ck flop before the next, 3 and 4 the same for the ckb flop); of equal ones the first in that order. Raises
    ValueError when one of the four is missing or is not a finite number."""
    values = {}
    for key in MARGIN_KEYS:
        if key not in figures:
            raise ValueError(f"least_margin: no {key}")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not np.isfinite(value):
            raise ValueError(f"least_margin: {key} = {value!r} is not a finite number")
        values[key] = float(value)
    key = min(values, key=lambda k: (values[k], MARGIN_KEYS[k]))
    return values[key], MARGIN_KEYS[key]


SUPPLY_RAILS = {"tx_data": ("tdd", "tss", "t"), "tx_clock": ("tdc", "tss", "t"),
                "rx_data": ("rdd", "rss", "r"), "rx_clock": ("rdc", "rss", "r")}
SETTLE_BITS = 64  # the checked bits at each end over which the on-die supplies' means are compared


def sine_amplitude(t, v, f_hz, t0, t1):
    """The amplitude (peak) of the sine at f_hz in v over [t0, t1]: a least-squares fit of a cos + b sin + c on the
    trace resampled evenly (16 points a UI); raises ValueError on a garbled trace, a window outside it or one shorter
    than a tenth of the sine's period."""
    t, v = measure._trace(t, v)
    measure._window(t, t0, t1)
    if not (f_hz > 0 and (t1 - t0) * f_hz >= 0.1):
        raise ValueError(f"sine_amplitude: the window of {(t1 - t0) * 1e9:.3g} ns is too short for {f_hz:.3g} Hz")
    tt = np.linspace(t0, t1, max(64, int(16 * (t1 - t0) / UI)))
    vv = np.interp(tt, t, v)
    w = 2 * np.pi * f_hz * (tt - t0)
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (a, b, _), *_ = np.linalg.lstsq(basis, vv, rcond=None)
    return float(np.hypot(a, b))


def supply_figures(segments, levels, f_hz=None):
    """The on-die supplies (each die's supply less its ground) over the checked bits of segments = [(t, data, t0,
    t1), ...] in the whole run's order: for each rail of SUPPLY_RAILS lane_supply_RAIL_first_mv and _last_mv (the
    means over the first and the last SETTLE_BITS checked bits), _mean_mv, _min_mv, _max_mv over all of them, and
    _drop_mv (its chiplet's bench level, levels = {'t': V, 'r': V}, less the mean); lane_supply_settle_mv, the
    largest |last - first|; with f_hz, lane_supply_RAIL_sine_mv, the sine at f_hz that the rail carries (sine_amplitude
    over the whole run's checked bits, one segment). Raises ValueError on a record without the die nodes."""
    out, settle = {}, 0.0
    for rail, (node, ground, side) in SUPPLY_RAILS.items():
        parts = []
        for t, data, t0, t1 in segments:
            if f"v({node})" not in data or f"v({ground})" not in data:
                raise ValueError(f"the lane's record has no v({node}) or v({ground}): no on-die supply figure")
            parts.append((t, data[f"v({node})"] - data[f"v({ground})"], t0, t1))
        mean = lambda t, v, a, b: measure.mean_current(t, v, a, b)  # a trace's mean over [a, b]
        t, v, t0, t1 = parts[0]
        first = mean(t, v, t0, min(t1, t0 + SETTLE_BITS * UI))
        t, v, t0, t1 = parts[-1]
        last = mean(t, v, max(t0, t1 - SETTLE_BITS * UI), t1)
        inside = [v[(t >= a) & (t <= b)] for t, v, a, b in parts]
        whole = sum(mean(t, v, a, b) * (b - a) for t, v, a, b in parts) / sum(b - a for _, _, a, b in parts)
        out[f"lane_supply_{rail}_first_mv"], out[f"lane_supply_{rail}_last_mv"] = 1e3 * first, 1e3 * last
        out[f"lane_supply_{rail}_mean_mv"] = 1e3 * whole
        out[f"lane_supply_{rail}_min_mv"] = 1e3 * min(float(x.min()) for x in inside)
        out[f"lane_supply_{rail}_max_mv"] = 1e3 * max(float(x.max()) for x in inside)
        out[f"lane_supply_{rail}_drop_mv"] = 1e3 * (levels[side] - whole)
        settle = max(settle, abs(last - first))
        if f_hz:
            if len(parts) != 1:
                raise ValueError("the ripple's sine is read on one segment")
            out[f"lane_supply_{rail}_sine_mv"] = 1e3 * sine_amplitude(*parts[0][:2], f_hz, *parts[0][2:])
    out["lane_supply_settle_mv"] = 1e3 * settle
    return out


def measure_lane(data, info, vdd, c_line, bump_threshold=None):
    """The lane's figures from its waveforms (see benches/link.py for their meaning), all on the checked bits:
    eye width and height at the flop input (threshold vdd/2, the height at the eye's centre phase), and at the
    receiver bump (threshold `bump_threshold`, the data receiver's threshold at its code, or when None the eye's
    own middle at its centre phase; bump_threshold_given says which), the level drift (the bump's eye centre over
    the last 64 PRBS bits less that over the first 64 checked bits, and the clock line's mean likewise).
    One run: measure_segments([(data, info)], ...)."""
    return measure_segments([(data, info)], vdd, c_line, bump_threshold)


def measure_segments(runs, vdd, c_line, bump_threshold=None):
    """The lane's figures (measure_lane) over runs = [(data, info), ...] that each carry a segment of the checked
    bits (Pattern.segments), as if one run had carried them all: the eyes from the threshold crossings and the eye
    samples of every segment's checked window pooled (every segment's bits sit on the same grid t_start + k UI, so
    crossings fold modulo UI together), the swing over all of them, the bit errors and bits checked summed over
    each segment's own word alignment (each run's divider starts in its own phase), the energy summed over the
    windows of the checked bits (the row energy) and, apart, over those of their PRBS7 bits alone (the first n_prbs
    of each segment's checked bits), each with a full-swing inverter's energy at the same bits' transition density
    and the gain (bits_energy, energy_figures), the level's drift from the first segment's first 64 checked bits to the last PRBS bits (up to 64) of
    the segment holding the last. latency_ps and rxd_order are the first segment's (rxd_order_k each segment's).
    A segment whose rxd streams carry no alignment of its bits (measure.align finds none: an error rate of 10 % or
    more, or outputs that never switch, rxd_static counting them) counts all its checked bits as errors and none as
    checked (align_failed counts such segments), so both rows fail on it rather than the bench. Where the flops
    sample (sampling_margins: the clocks' high times, each flop's least time from the data's last crossing to its
    sampling edge and from it to the next, missing clock pulses) is read on the same windows at the flops' pins
    (FLOP_PROBES); a record without ck or ckb raises ValueError. The runs are taken in the order of their infos'
    'first' (the segment's first checked bit in the whole run), which every run must have when there are several;
    every info must have 'n_prbs' (segment_prbs)."""
    if not runs:
        raise ValueError("measure_segments: no run")
    if len(runs) > 1 and not all("first" in info for _, info in runs):
        raise ValueError("a segment's info has no 'first' (where its checked bits start in the whole run)")
    runs = sorted(runs, key=lambda run: run[1].get("first", 0))  # in the whole run's order, however given
    segs = []
    for data, info in runs:
        t = data["time"]
        bits, n_pre, n_checked, t_start = info["bits"], info["n_pre"], info["n_checked"], info["t_start"]
        checked = slice(n_pre, n_pre + n_checked)
        t_bits = t_start + np.arange(len(bits)) * UI
        flop, pad = data[FLOP_PROBES["d"]], data["v(rxpad)"]
        d_flop, inverted, _ = measure.analog_delay(t, flop, bits[checked], t_bits[checked], vdd / 2)
        t0, t1 = t_bits[n_pre], t_bits[n_pre] + n_checked * UI
        segs.append(dict(data=data, info=info, t=t, bits=bits, n_pre=n_pre, n_checked=n_checked, checked=checked,
                         t_bits=t_bits, flop=flop, pad=pad, d_flop=d_flop, inverted=inverted, t0=t0, t1=t1,
                         n_prbs=segment_prbs(info), first=info.get("first", 0)))
    if len({s["inverted"] for s in segs}) != 1:
        raise ValueError("the segments' flop inputs disagree on the lane's polarity")
    inside = lambda s, v: v[(s["t"] > s["t0"]) & (s["t"] < s["t1"])]
    pad_mid = 0.5 * (max(inside(s, s["pad"]).max() for s in segs) + min(inside(s, s["pad"]).min() for s in segs))
    for s in segs:
        s["d_pad"], s["pad_inverted"], _ = measure.analog_delay(s["t"], s["pad"], s["bits"][s["checked"]], s["t_bits"][s["checked"]], pad_mid)
    window = lambda s, d: (s["t0"] + d, s["t1"] + d)

    def pooled_crossings(node, threshold, delay):
        tc = np.concatenate([measure.crossings(s["t"], s[node], threshold, *window(s, s[delay])) for s in segs])
        if len(tc) == 0:
            raise ValueError(f"{node} does not cross {threshold:.4g} V in any segment's window: no eye")
        return tc

    def pooled_height(node, phase, threshold, delay):
        vs = np.concatenate([measure.eye_samples(s["t"], s[node], UI, phase, *window(s, s[delay])) for s in segs])
        high, low = vs[vs > threshold], vs[vs <= threshold]
        if len(high) == 0 or len(low) == 0:
            raise ValueError("no sample on one side of the threshold: no eye height")
        return float(high.min() - low.max())

    def eye(node, threshold, delay):
        start, width = measure.widest_gap(pooled_crossings(node, threshold, delay), UI)
        phase = float(np.mod(start + width / 2, UI))
        return width / UI, phase, pooled_height(node, phase, threshold, delay)

    out = {}
    pad_in = [measure._clip(s["t"], s["pad"], *window(s, s["d_pad"]))[1] for s in segs]
    out["rx_swing_mv"] = 1e3 * (max(float(v.max()) for v in pad_in) - min(float(v.min()) for v in pad_in))
    out["eye_width_ui"], _, out["eye_height_mv"] = eye("flop", vdd / 2, "d_flop")
    out["eye_height_mv"] *= 1e3
    s0 = segs[0]
    out["t_eye_from_ns"], out["t_eye_to_ns"] = (s0["t0"] + s0["d_flop"]) * 1e9, (s0["t1"] + s0["d_flop"]) * 1e9
    out["delay_pad_ps"], out["delay_flop_ps"] = s0["d_pad"] * 1e12, s0["d_flop"] * 1e12
    out["delay_flop_spread_ps"] = (max(s["d_flop"] for s in segs) - min(s["d_flop"] for s in segs)) * 1e12
    out["lane_inverted"] = int(s0["inverted"])
    out["segments"] = len(segs)
    # Where the flops sample, on the same windows as the eye (sampling_margins, at the flops' own pins).
    for probe in (FLOP_PROBES["ck"], FLOP_PROBES["ckb"]):
        if not all(probe in s["data"] for s in segs):
            raise ValueError(f"the lane's record has no {probe}: no sampling margin")
    out.update(sampling_margins([dict(t=s["t"], d=s["flop"], ck=s["data"][FLOP_PROBES["ck"]],
                                      ckb=s["data"][FLOP_PROBES["ckb"]], w0=window(s, s["d_flop"])[0],
                                      w1=window(s, s["d_flop"])[1], r0=s["t_bits"][0] + s["d_flop"]) for s in segs], vdd))
    if all(k in out for k in MARGIN_KEYS):  # both clocks sampled (a clock with no edge gives no margin)
        out["least_margin_ps"], out["least_margin_which"] = least_margin(out)
    # The receiver bump: the eye at the receiver's threshold, or at its own centre level.
    if bump_threshold is None:
        thr = measure.eye_centre(s0["t"], s0["pad"], s0["bits"][s0["checked"]], s0["t_bits"][s0["checked"]], s0["d_pad"], s0["pad_inverted"])
    else:
        thr = float(bump_threshold)
        if not (np.isfinite(thr) and 0 < thr < vdd):
            raise ValueError(f"bump threshold {bump_threshold!r} lies outside (0, vdd)")
    out["bump_threshold_mv"], out["bump_threshold_given"] = thr * 1e3, int(bump_threshold is not None)
    out["bump_eye_width_ui"], _, height = eye("pad", thr, "d_pad")
    out["bump_eye_height_mv"] = 1e3 * height
    # The front end between them, where every segment recorded it: the amplifier's output (at its own eye centre,
    # the restore's threshold being unknown here) and the restore's output (at vdd/2), so that the flop input's eye
    # can be told from what the amplifier, the restore and the matched buffer each take from it.
    for node, probe in (("ao", "v(xdut.xrx.ao)"), ("dr", "v(xdut.xrx.dr)")):
        if not all(probe in s["data"] for s in segs):
            continue
        for s in segs:
            s[node] = s["data"][probe]
            mid = 0.5 * (inside(s, s[node]).max() + inside(s, s[node]).min()) if node == "ao" else vdd / 2
            s[f"d_{node}"], s[f"{node}_inverted"], _ = measure.analog_delay(s["t"], s[node], s["bits"][s["checked"]],
                                                                    s["t_bits"][s["checked"]], mid)
        if node == "ao":
            level = measure.eye_centre(s0["t"], s0["ao"], s0["bits"][s0["checked"]], s0["t_bits"][s0["checked"]],
                               s0["d_ao"], s0["ao_inverted"])
            out["ao_level_mv"] = 1e3 * level
        else:
            level = vdd / 2
        out[f"{node}_eye_width_ui"], _, h = eye(node, level, f"d_{node}")
        out[f"{node}_eye_height_mv"] = 1e3 * h
    # The level's drift over the checked PRBS bits (a line started off its settled level drifts here): from the
    # first segment's first bits to the PRBS bits at the end of the segment that holds the last of them.
    last_seg = max((s for s in segs if s["n_prbs"] > 0), key=lambda s: s["first"])
    w_first = min(64, s0["n_prbs"] // 2 if len(segs) == 1 else s0["n_prbs"])
    w_last = min(64, last_seg["n_prbs"] // 2 if len(segs) == 1 else last_seg["n_prbs"])
    first = slice(s0["n_pre"], s0["n_pre"] + w_first)
    last = slice(last_seg["n_pre"] + last_seg["n_prbs"] - w_last, last_seg["n_pre"] + last_seg["n_prbs"])
    lv_first = measure.eye_centre(s0["t"], s0["pad"], s0["bits"][first], s0["t_bits"][first], s0["d_pad"], s0["pad_inverted"])
    ls = last_seg
    lv_last = measure.eye_centre(ls["t"], ls["pad"], ls["bits"][last], ls["t_bits"][last], ls["d_pad"], ls["pad_inverted"])
    out["level_first_mv"], out["level_last_mv"] = lv_first * 1e3, lv_last * 1e3
    out["level_drift_mv"] = (lv_last - lv_first) * 1e3
    if all("v(rxcpad)" in s["data"] for s in segs):
        def mean(s, a, b):
            return float(np.mean(np.interp(np.linspace(a, b, 16 * int(round((b - a) / UI)) + 1), s["t"], s["data"]["v(rxcpad)"])))
        c_first = mean(s0, s0["t_bits"][first.start] + s0["d_pad"], s0["t_bits"][first.stop] + s0["d_pad"])
        c_last = mean(ls, ls["t_bits"][last.start] + ls["d_pad"], ls["t_bits"][last.stop - 1] + UI + ls["d_pad"])
        out["clock_level_first_mv"], out["clock_level_drift_mv"] = c_first * 1e3, (c_last - c_first) * 1e3
    # The four outputs of each run, each sampled once per 4 UI in the middle of its own stable window; a stream
    # whose window falls late in the frame may start one frame later than the others (align's max_skew = 1).
    errors, checked_bits = 0, 0
    # The energy split: the blocks whose meters (meter_paths) every segment recorded, when all of them did; the
    # rx_amp supplies' mean currents (AMP_METERED) whenever theirs were. A record with some of the other meters
    # but not all of them raises (energy_meters).
    paths = deck.meter_paths()
    meters, amp_meters = energy_meters(paths, [s["data"] for s in segs])
    q_amps, t_amps = {p: 0.0 for p in amp_meters}, 0.0
    for k, s in enumerate(segs):
        data, t, bits, n_pre, n_checked = s["data"], s["t"], s["bits"], s["n_pre"], s["n_checked"]
        streams, sample_times = [], []
        t_from, t_to = s["t_bits"][0] + s["d_flop"] + 4 * UI, t[-1] - 4 * UI
        static = 0
        for j in range(4):
            v = data[f"v(rxd{j})"]
            try:
                phase_j = measure.sample_phase(t, v, vdd / 2, 4 * UI, t_from, t_to)
            except ValueError:
                # rxd_j never switched (no clock reached the flops, or the flop held): it carries one value, read
                # at any phase, and the alignment below counts its bits as it finds them.
                phase_j, static = t_from, static + 1
            first_t = t_from + ((phase_j - t_from) % (4 * UI))
            times = np.arange(first_t, t_to, 4 * UI)
            streams.append(measure.sample(t, v, vdd / 2, times))
            sample_times.append(times)
        sent = 1 - bits if s["inverted"] else bits
        # The latency is counted from the first bit sent: the search covers the preamble and 64 bits more.
        out["rxd_static"] = out.get("rxd_static", 0) + static
        try:
            found = measure.align(sent, streams, max_latency=n_pre + 64, max_skew=1, checked=s["checked"])
        except ValueError:
            # No interleave and latency carries the bits (an error rate of 10 % or more, or rxd never switched):
            # none of this segment's bits is counted as received right, and none as compared.
            errors += n_checked
            out["align_failed"] = out.get("align_failed", 0) + 1
            if len(segs) > 1:
                out[f"bit_errors_{k}"] = n_checked
        else:
            errors += found.bit_errors
            checked_bits += found.bits_checked
            order = int("".join(str(1 + found.order[(n_pre + p) % 4]) for p in range(4)))  # digits: rxd index + 1
            if len(segs) > 1:
                out[f"bit_errors_{k}"], out[f"rxd_order_{k}"] = found.bit_errors, order
            if k == 0:
                # Latency: from the first checked bit's mux window to the instant its copy is read at rxd.
                slot = found.order[n_pre % 4]
                frame = (found.latency // 4) + found.skew[slot]
                out["latency_ps"] = (sample_times[slot][frame] - s["t_bits"][n_pre]) * 1e12
                out["rxd_order"] = order
        e0 = s["t0"] + s["d_flop"] / 2  # the energy's windows start here (bits_energy)
        for path in amp_meters:
            q_amps[path] += measure.mean_current(t, data[f"i(v.{path})"], e0, e0 + n_checked * UI) * n_checked * UI
        t_amps += n_checked * UI
    out["bit_errors"], out["bits_checked"] = errors, checked_bits
    # The energy a bit over the whole pattern (the row energy) and over its PRBS7 bits alone, each beside a
    # full-swing inverter's on the same line at the same bits' transition density (bits_energy, energy_figures).
    vdd_tx = s0["info"].get("vdd_tx", vdd)  # the full-swing inverter's on the transmit chiplet's level
    out.update(energy_figures(bits_energy(segs, vdd, meters, "pattern"), vdd_tx, c_line, meters, ""))
    out.update(energy_figures(bits_energy(segs, vdd, meters, "prbs"), vdd_tx, c_line, meters, "_prbs"))
    # The on-die supplies over the checked bits (when the record has them: the lane on its networks).
    if all(f"v({n})" in s["data"] for s in segs for side in "tr" for n in DIE_NODES[side]):
        ripple = s0["info"].get("ripple")
        out.update(supply_figures([(s["t"], s["data"], s["t0"], s["t1"]) for s in segs],
                                  {"t": vdd_tx, "r": s0["info"].get("vdd_rx", vdd)},
                                  None if ripple is None else ripple.f_hz))
    for path in amp_meters:
        # rx_amp's mean supply current over the checked bits' windows (the same windows as the energy), uA
        out[f"{deck.meter_name(path)}_current_ua"] = 1e6 * q_amps[path] / t_amps
    out["line_capacitance_pf"] = c_line * 1e12
    return out


def segment_prbs(info):
    """A segment's checked bits that are PRBS7 (info['n_prbs'], the first of its checked bits: Pattern.n_prbs),
    checked to be a whole number from 0 to n_checked; raises ValueError when it is absent or is not."""
    if "n_prbs" not in info:
        raise ValueError("the lane's info has no 'n_prbs' (the checked bits that are PRBS7)")
    n = info["n_prbs"]
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 0 <= n <= info["n_checked"]:
        raise ValueError(f"n_prbs = {n!r} is not a count of the {info['n_checked']} checked bits")
    return int(n)


def energy_meters(paths, records):
    """({path: supply side} of the energy split, [rx_amp meters' paths]) from meter_paths() and the records of
    every segment: the split takes every block's meter, when every record has all of them ({} when none has any
    but the rx_amp ones, as at the corners outside METER_CORNERS); the rx_amp meters (AMP_METERED) that every
    record has. Raises ValueError when the records carry some of the split's other meters but not all of them
    (a split that would miss a block) or carry one in some segments and not in others."""
    recorded = {p for p in paths if all(f"i(v.{p})" in r for r in records)}
    seen = {p for p in paths if any(f"i(v.{p})" in r for r in records)}
    amp = sorted(p for p in recorded if paths[p][0] in AMP_METERED)
    others = {p for p in seen if paths[p][0] not in AMP_METERED}
    if others and recorded != set(paths):
        lost = sorted(set(paths) - recorded)
        raise ValueError(f"the lane's record has {len(seen)} of the {len(paths)} blocks' meters: no energy split "
                         f"without {', '.join(lost[:4])}{' ...' if len(lost) > 4 else ''}")
    if seen != recorded:
        raise ValueError(f"meters recorded in some segments only: {', '.join(sorted(seen - recorded))}")
    return ({p: paths[p][1] for p in recorded} if recorded == set(paths) else {}), amp


def rising_edges(bits, n_pre, n, first):
    """The rising edges among a segment's first n checked bits (bits[n_pre:n_pre + n]): each 0 -> 1 between two
    of them, and into the first of them from the bit before it when the segment does not start the checked bits
    (first > 0: that bit is the last checked bit of the segment before, a bit of the same window)."""
    if n <= 0:
        return 0
    c = bits[n_pre:n_pre + n]
    rising = int(np.sum((c[1:] == 1) & (c[:-1] == 0)))
    if first > 0:
        rising += int(c[0] == 1 and bits[n_pre - 1] == 0)
    return rising


def slice_supply_energy(t, data, levels, t0, t1):
    """(data pJ, clock pJ) that the slice's supplies delivered over [t0, t1]: with the four port meters (PORT_METERS,
    each i(v) positive from the on-die node into the slice's port) each meter's charge times its chiplet's level
    (levels = {'t': vdd_tx, 'r': vdd_rx}); in a record of the lane on ideal sources (i(vvddd), i(vvddc)) -i times
    the transmit level. Raises ValueError when the record has some of the port meters but not all, none of either
    form, or a side's energy is not positive (a current of the wrong sign)."""
    names = {port: f"i({meter})" for port, (meter, _, _) in PORT_METERS.items()}
    have = [port for port, name in names.items() if name in data]
    if have and len(have) != len(names):
        raise ValueError(f"the lane's record has the port meters of {', '.join(have)} only: no slice energy")
    if have:
        energy = {"data": 0.0, "clock": 0.0}
        for port, name in names.items():
            side = deck.SLICE_SUPPLIES[port]
            energy[side] += measure.supply_energy_pj(t, data[name], levels[port[-1]], t0, t1)
        e_data, e_clock = energy["data"], energy["clock"]
    elif "i(vvddd)" in data and "i(vvddc)" in data:
        e_data = measure.supply_energy_pj(t, -data["i(vvddd)"], levels["t"], t0, t1)
        e_clock = measure.supply_energy_pj(t, -data["i(vvddc)"], levels["t"], t0, t1)
    else:
        raise ValueError("the lane's record has neither the slice's port meters nor i(vvddd), i(vvddc): no energy")
    if e_data <= 0 or e_clock <= 0:
        raise ValueError(f"supply energy not positive (data {e_data:g} pJ, clock {e_clock:g} pJ)")
    return e_data, e_clock


def bits_energy(segs, vdd, meters, which):
    """The supplies' energy over the lane's checked bits (which = 'pattern', n_checked of each segment) or over
    their PRBS7 bits alone ('prbs', the first n_prbs of each segment's checked bits): in each segment the window of
    those bits, n UI from the checked bits' first window e0 = t0 + d_flop / 2 (centred on their passage through the
    lane), on the slice's four port meters (slice_supply_energy: each chiplet's charge times its level, the
    segment's info 'vdd_tx', 'vdd_rx', else vdd) and on each block's meter ({path: side}, none when empty; each
    times its chiplet's level, slice_chiplets). A segment without such bits adds nothing. Returns dict(data, clock:
    pJ in all, the clock supply's whole (not an eighth); blocks: {path: pJ}; bits; rising: rising edges of the same
    bits, rising_edges). Raises ValueError when no segment has such a bit, or on what slice_supply_energy refuses."""
    if which not in ("pattern", "prbs"):
        raise ValueError(f"bits_energy: which = {which!r}, not 'pattern' or 'prbs'")
    e_data, e_clock, n_bits, rising, e_blocks = 0.0, 0.0, 0, 0, {}
    chiplets = slice_chiplets() if meters else {}
    for s in segs:
        n = s["n_checked"] if which == "pattern" else s["n_prbs"]
        if n == 0:
            continue
        t, data = s["t"], s["data"]
        info = s.get("info", {})
        levels = {"t": info.get("vdd_tx", vdd), "r": info.get("vdd_rx", vdd)}
        e0 = s["t0"] + s["d_flop"] / 2
        d, c = slice_supply_energy(t, data, levels, e0, e0 + n * UI)
        e_data += d
        e_clock += c
        for path in meters:
            # A meter's current flows from the level's supply into the block: ngspice's i(v) is already positive.
            level = levels[meter_chiplet(path, chiplets)]
            e_blocks[path] = e_blocks.get(path, 0.0) + measure.supply_energy_pj(t, data[f"i(v.{path})"], level, e0, e0 + n * UI)
        n_bits += n
        rising += rising_edges(s["bits"], s["n_pre"], n, s["first"])
    if n_bits == 0:
        raise ValueError(f"no segment has a checked {'PRBS7 ' if which == 'prbs' else ''}bit: no energy a bit")
    return dict(data=e_data, clock=e_clock, blocks=e_blocks, bits=n_bits, rising=rising)


def energy_figures(e, vdd, c_line, meters, tag):
    """The figures of one bits_energy result, their names tagged ('' for the whole pattern, '_prbs' for its
    PRBS7 bits): energy{tag}_pj_per_bit (the data bit plus an eighth of the clock path), its _data_ and _clock_
    parts, full_swing{tag}_pj_per_bit (C_line x vdd^2 x rising edges / bits: a full-swing inverter on the same line
    at the same bits' transition density), energy{tag}_gain (full swing / low swing), energy{tag}_bits and
    energy{tag}_rising_edges, and with the meters each block's share energy{tag}_BLOCK_fj (the clock path's
    blocks counted an eighth, as in the total). The blocks of each supply must add up to what that supply
    delivered, within 1 %, or it raises ValueError."""
    out = {}
    n_bits, e_data, e_clock = e["bits"], e["data"], e["clock"] / 8
    out[f"energy{tag}_pj_per_bit"] = (e_data + e_clock) / n_bits
    out[f"energy{tag}_data_pj_per_bit"], out[f"energy{tag}_clock_pj_per_bit"] = e_data / n_bits, e_clock / n_bits
    if meters:
        # Each block's share of the energy a bit in fJ, the clock path's blocks counted an eighth as in the total;
        # the blocks of each supply must add up to what that supply delivered.
        for side, total in (("data", e_data), ("clock", e_clock * 8)):
            part = sum(v for p, v in e["blocks"].items() if meters[p] == side)
            if abs(part - total) > 0.01 * abs(total):
                raise ValueError(f"the {side} blocks' energies add up to {part:.4g} pJ, the {side} supply's to {total:.4g}"
                                 + (" (PRBS7 bits)" if tag else ""))
        for p, v in e["blocks"].items():
            out[f"energy{tag}_{deck.meter_name(p)}_fj"] = 1e3 * v / n_bits / (8 if meters[p] == "clock" else 1)
    out[f"full_swing{tag}_pj_per_bit"] = 1e12 * c_line * vdd ** 2 * e["rising"] / n_bits
    out[f"energy{tag}_gain"] = out[f"full_swing{tag}_pj_per_bit"] / out[f"energy{tag}_pj_per_bit"]
    out[f"energy{tag}_bits"], out[f"energy{tag}_rising_edges"] = n_bits, e["rising"]
    return out
