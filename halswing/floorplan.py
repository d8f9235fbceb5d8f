"""The slice's floorplan: where the leaves sit, and each wire between them, from which every wire load of spice/*.sp
is taken (length times the kit's capacitance per micrometre of its layer).

The kit has no layout for analog blocks, so this is the floorplan on paper that docs/floorplan.md describes and
scripts/floorplan.py draws. Coordinates in micrometres; x runs along the die edge (across the bits), y inward from
the bump field. ASAP7's routing layers alternate: M2, M4, M6 horizontal (along x), M3, M5, M7 vertical (along y)
(the kit's technology LEF of the OpenROAD flow's asap7 platform, DIRECTION of each LAYER).

Bumps: micro-bumps on a 40 um pitch in two staggered rows, so that the lanes sit on a 20 um pitch along the edge.
A group is eight data bits and their forwarded clock: nine columns of 20 um, the clock's in the middle (four bits on
each side). Each column holds its lane's leaves stacked inward under its bump, in signal order.
"""
from dataclasses import dataclass

# The kit's wire capacitance per micrometre of each routing layer, fF/um: the OpenROAD flow's asap7 platform,
# setRC.tcl, "set_layer_rc -layer Mx ... -capacitance" (its correlation result; the platform's units are the
# liberty's, kohm and fF). M1's figure there is a placeholder (1e-10, "fixed up from -4.8e-02"), so no wire of the
# floorplan runs on M1.
LAYER_C_FF_PER_UM = {"M2": 0.184542, "M3": 0.153955, "M4": 0.189434, "M5": 0.171593, "M6": 0.176146, "M7": 0.147030}
SETRC = "platforms/asap7/setRC.tcl"  # under $FLOW_HOME
# The same file's resistance per micrometre of each layer ("set_layer_rc -layer Mx -resistance", kohm/um): the
# levels write a wire's resistance only where it carries current along the group (the taps' spine, the reference's
# pad wire) or delays a clock edge to a column (the clock spine).
LAYER_R_KOHM_PER_UM = {"M2": 0.0462311, "M3": 0.0363251, "M4": 0.0203083, "M5": 0.0193005, "M6": 0.0118619,
                       "M7": 0.0125311}

BUMP_PITCH_UM = 40.0  # each of the two staggered rows
LANE_PITCH_UM = 20.0  # along the edge: two rows of 40 um, offset by 20 um
BITS_PER_GROUP = 8
# The clock spine: from the clock column in the middle to the farthest bit, four lanes away, each way.
SPINE_UM = 2 * (BITS_PER_GROUP // 2) * LANE_PITCH_UM  # 160 um on each clock net of the group
CLOCK_COLUMN = BITS_PER_GROUP // 2  # column 4 of 0..8: the clock's, with rx_clock (the spine's root)
# The group's data columns in the order of the model's bus lines: line 8g + i of group g sits in column
# DATA_COLUMNS[i], so that line 0 (the lane's data bit) is the far column 0 and line 7 the far column 8.
DATA_COLUMNS = tuple(k for k in range(BITS_PER_GROUP + 1) if k != CLOCK_COLUMN)
# The clock spine as an RC ladder (rx_spine in spice/halswing_slice.sp): each net runs 20 um of M6 from column to
# column; each segment's resistance between the two columns' nodes and half its capacitance at each (so column 4,
# the root, and columns 1..3, 5..7 carry 20 um each, the end columns 0 and 8 10 um). The rule of the taps' spine
# (spice/tx_taps.sp) scales the resistance: {R*wire_scale} (no res_scale: that is the corner's scale of the
# resistors' own material, not of the metal), the capacitance {C f*cap_scale*wire_scale} as every wire load.
SPINE_NETS = ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb")  # rx_spine's nets (ck2 is halswing_slice's rxck2)
SPINE_SEGMENT_UM = LANE_PITCH_UM


def spine_node(net, k):
    """rx_spine's node of `net` at column k: the root's own name at the clock's column, NET_K elsewhere."""
    return net if k == CLOCK_COLUMN else f"{net}_{k}"


def spine_node_um(k):
    """The spine's wire length whose capacitance sits at column k's node: half of each segment that meets it."""
    return SPINE_SEGMENT_UM / 2 * (1 if k in (0, BITS_PER_GROUP) else 2)


def spine_segment_ohm():
    """One segment's resistance (ohm, to 0.1 ohm) before wire_scale: its length times M6's figure."""
    return round(SPINE_SEGMENT_UM * LAYER_R_KOHM_PER_UM["M6"] * 1e3, 1)


def spine_elmore_ps(k, pin_ff=0.0, wire_scale=1.0):
    """The Elmore delay (ps) of the ladder from the root to column k's node, with pin_ff of pins at every column
    but the clock's: the sum over the segments between them of each one's resistance times the capacitance beyond it
    (that side's nodes from the segment's far end on). R and C both scale with wire_scale (four times at 2)."""
    side = range(k, CLOCK_COLUMN) if k < CLOCK_COLUMN else range(CLOCK_COLUMN + 1, k + 1)
    r = spine_segment_ohm() * wire_scale
    node_c = {j: spine_node_um(j) * LAYER_C_FF_PER_UM["M6"] * wire_scale + pin_ff for j in range(BITS_PER_GROUP + 1)}
    total = 0.0
    for j in side:  # the segment between column j and the one nearer the root
        beyond = [i for i in node_c if (i <= j if k < CLOCK_COLUMN else i >= j)]
        total += r * sum(node_c[i] for i in beyond) * 1e-3
    return total
# The two bump rows' centres (y, um): even columns (the clock's among them) in the near row, odd in the far row.
# A pad's wire runs from its bump's centre to the driver's or amplifier's pin at y = 0: 12 um from the near row,
# 30 um from the far. The data lane simulated sits in column 0, the group's far column, with a far-row lane's pad wires
# (the longer ones; column 0's own bump is near): the far column and the long pad together. The clock's is near.
BUMP_Y_UM = (-12.0, -30.0)
PAD_FAR_UM = 30.0
PAD_NEAR_UM = 12.0
# The group's forwarded reference (the string's vmid) has a bump of its own in the bump field's third row, 48 um
# from the leaves' first pin, under the clock's column (the rows behind the two signal rows hold the supply bumps;
# one site there is the group's reference). Its pad wire on M5 runs from that bump's centre to the string's vmid
# (TX) or to rx_vref's low pass (RX).
BUMP_REF_Y_UM = -48.0
PAD_REF_UM = 48.0


@dataclass(frozen=True)
class Wire:
    level: str  # the level of spice/ that carries its load (spice/LEVEL.sp)
    net: str  # the net in that level
    length_um: float
    layer: str
    what: str

    @property
    def c_ff(self):
        """Its capacitance, fF: length times its layer's figure, to 1 aF."""
        return round(self.length_um * LAYER_C_FF_PER_UM[self.layer], 3)


# Each wire between leaves, by the level that writes its load. Lengths from the column's stack (below).
WIRES = [
    # tx_slice (data column, TX chiplet): the serialiser's last flops sit 15 um inward of the mux; the phase tree's
    # branch for this bit comes down from the group's phase spine (M6, along the edge) on M3.
    *[Wire("tx_slice", f"txd{i}", 15, "M3", "serialiser's last flop to the mux") for i in range(4)],
    *[Wire("tx_slice", f"ph{i}", 15, "M3", "this bit's branch of the phase tree to the mux") for i in range(4)],
    *[Wire("tx_slice", n, 8, "M2", "the taps' spine to the keeper") for n in ("vhi", "vmid", "vlo")],
    # tx_driver (inside tx_slice, and the clock's replica in tx_clock): mux, pulse gates, output devices, bump.
    Wire("tx_driver", "a", 6, "M2", "mux output to the pulse gates and the keeper"),
    Wire("tx_driver", "pg", 4, "M2", "pulse gate to the output pull-up and its legs"),
    Wire("tx_driver", "ng", 4, "M2", "pulse gate to the output pull-down and its legs"),
    Wire("tx_driver", "pad", PAD_FAR_UM, "M5", "output devices and keeper to a far-row bump (the clock's replica too)"),
    # tx_clock (clock column, TX chiplet)
    Wire("tx_clock", "txclk", 15, "M3", "the group's clock tree to the clock's mux"),
    *[Wire("tx_clock", n, 8, "M2", "the taps' spine to the keeper") for n in ("vhi", "vmid", "vlo")],
    # tx_taps (the group's resistor string in the clock column and its taps' spine, TX chiplet): each tap on M6 along
    # the group, 80 um each way, one 20 um segment's load at each of the nine column nodes (tK: tap t, column K).
    *[Wire("tx_taps", f"{t}{k}", LANE_PITCH_UM, "M6", "the taps' spine, one column's segment")
      for t in "hml" for k in range(BITS_PER_GROUP + 1)],
    # rx_slice (data column, RX chiplet)
    Wire("rx_slice", "rxpad", PAD_FAR_UM, "M5", "a far-row bump to the amplifier"),
    Wire("rx_slice", "ao", 3, "M2", "amplifier to restore"),
    Wire("rx_slice", "dr", 6, "M3", "restore to the matched buffer"),
    Wire("rx_slice", "d", 10, "M2", "matched buffer to both flops, side by side"),
    Wire("rx_slice", "qa", 6, "M2", "ck flop to its demux"),
    Wire("rx_slice", "qb", 6, "M2", "ckb flop to its demux"),
    *[Wire("rx_slice", f"rxd{i}", 15, "M3", "demux to the deserialiser's flops inward") for i in range(4)],
    # rx_clock (clock column, RX chiplet)
    Wire("rx_clock", "rxcpad", PAD_NEAR_UM, "M5", "the clock's near-row bump to the amplifier"),
    Wire("rx_clock", "cao", 3, "M2", "amplifier to restore"),
    Wire("rx_clock", "cin", 6, "M3", "restore to the clock buffer"),
    # halswing_slice: the group's clock spine, each net from the clock column to the four lanes on each side; the
    # flops and demuxes of each lane sit under it (via stacks, no length).
    # rx_spine (the group's clock spine, inside spice/halswing_slice.sp): each of its six nets from the clock column
    # to the four lanes on each side, 80 um each way, as a ladder of 20 um segments: each column's node carries half
    # of each segment that meets it (spine_node_um); each lane's flops and demuxes sit under it (via stacks, no
    # length) at its own column's node.
    *[Wire("rx_spine", spine_node(n, k), spine_node_um(k), "M6", "the group's clock spine at one column's node")
      for n in SPINE_NETS for k in range(BITS_PER_GROUP + 1)],
    # Static nets of the group: the bias current and the reference-mode control, from the clock column to the lane
    # next to it (20 um).
    Wire("halswing_slice", "iref", 20, "M4", "the bias's entry in the clock column to the data lane's amplifier"),
    Wire("halswing_slice", "enref", 20, "M4", "the reference-mode control to the data lane's and the clock's drivers"),
    # The forwarded reference: the string's vmid (clock column, TX chiplet) to its third-row bump; on the RX chiplet
    # its bump to rx_vref's low pass, and vref along the group to the nine receivers, under the clock spine.
    Wire("halswing_slice", "txrpad", PAD_REF_UM, "M5", "the string's vmid to the reference's third-row bump"),
    Wire("rx_vref", "rxrpad", PAD_REF_UM, "M5", "the reference's third-row bump to its low pass"),
    Wire("rx_vref", "vref", SPINE_UM, "M4", "vref along the group to the nine receivers"),
]

# Nets between blocks whose wire a level further in or out writes: (level, net) -> (level, net) that carries it.
WRITTEN_ELSEWHERE = {
    ("tx_slice", "y"): ("tx_driver", "a"),
    ("tx_clock", "yc"): ("tx_driver", "a"),
    **{("halswing_slice", f"s{t}{k}"): ("tx_taps", f"{t}{k}") for t in "hml" for k in (0, 4)},
    ("halswing_slice", "vref"): ("rx_vref", "vref"),
    ("rx_clock", "ck"): ("rx_spine", "ck"),
    ("rx_clock", "ckb"): ("rx_spine", "ckb"),
    # the spine's root (rx_clock's outputs) and its column-0 tap (the slice's data bit's clock pins), in rx_spine
    **{("halswing_slice", ("rxck2" if n == "ck2" else n)): ("rx_spine", n) for n in SPINE_NETS},
    **{("halswing_slice", spine_node(n, 0)): ("rx_spine", spine_node(n, 0)) for n in SPINE_NETS},
}
# halswing_slice's net for each spine net at the root (its port rxck2 is rx_spine's ck2)
SLICE_SPINE_NET = {n: ("rxck2" if n == "ck2" else n) for n in SPINE_NETS}

# Each column's stack, inward from the bump field (y, um, of each leaf's lower edge and its height), for the drawing
# and for the lengths above: the leaves of a column follow the signal.
TX_STACK = [("tx_driver: tx_drive, tx_pulse, tx_keeper", 0, 8), ("tx_rstring", 8, 4), ("tx_mux4", 12, 6),
            ("serialiser's last flops", 27, 6)]
RX_STACK = [("rx_amp", 0, 4), ("rx_restore", 5, 2), ("rx_databuf (matched buffer)", 8, 6),
            ("rx_saff x2", 16, 5), ("rx_demux2 x2", 22, 6), ("deserialiser", 37, 6)]
RX_CLOCK_STACK = [("rx_amp", 0, 4), ("rx_restore", 5, 2), ("rx_clkbuf", 8, 6), ("rx_div2", 16, 6)]
SPINE_Y_UM = 18.0  # the spine's M6 tracks run along x over the flop row
TAPS_Y_UM = 10.0  # the taps' spine (TX): M6 along x over the clock column's string (tx_rstring, y 8 to 12)


def wires_of(level):
    """The wires whose loads spice/LEVEL.sp writes: {net: [Wire, ...]}."""
    out = {}
    for w in WIRES:
        if w.level == level:
            out.setdefault(w.net, []).append(w)
    return out


def load(level, net):
    """The wire load of `net` as spice/LEVEL.sp writes it, for a bench's own copy of that net:
    "{C f*cap_scale*wire_scale}" with C the sum of the net's wires in fF. A spine net of halswing_slice (ck, ckb,
    rxck2, ck2b, ck2q, ck2qb) gives the whole spine of that net lumped (every column's node of rx_spine: 28.183 fF),
    for a deck that lumps the group's clock load at its root (the block simulations' rx_clock copies). Raises
    KeyError for a net the floorplan does not hold."""
    if level == "halswing_slice" and net in SLICE_SPINE_NET.values():
        spine = [n for n, s in SLICE_SPINE_NET.items() if s == net][0]
        wires = [w for k in range(BITS_PER_GROUP + 1) for w in wires_of("rx_spine")[spine_node(spine, k)]]
        return f"{{{round(sum(w.c_ff for w in wires), 3):g}f*cap_scale*wire_scale}}"
    wires = wires_of(level).get(net)
    if not wires:
        raise KeyError(f"the floorplan holds no wire {level}.{net}")
    return f"{{{round(sum(w.c_ff for w in wires), 3):g}f*cap_scale*wire_scale}}"


# ----------------------------------------------------------------------------------------------------------------
# Each chiplet's supply network for the group (the lane's networks: benches/lib/supply.sp, hs_chiplet_supply)
#
# On-die decoupling. The kit's densest decoupling cell is DECAPx10_ASAP7_75t_R: its size from the kit's LEF (the
# OpenROAD flow's asap7 platform, lef/asap7sc7p5t_28_R_1x_220121a.lef, MACRO DECAPx10_ASAP7_75t_R, SIZE 1.188 BY
# 0.27 um; DECAPx1 is 0.216 BY 0.27), its capacitance and series resistance from an ngspice AC run of the cell's
# netlist (the kit's CDL, asap7sc7p5t_28_R.cdl: one nmos_rvt and one pmos_rvt of 30 fins, each gate held on by the
# other's drain) at tt (7nm_TT.pm, 25 C, 0.7 V, 0.1 to 1 GHz): 3.956 fF and 258.6 ohm in series at 1 GHz (271.6 at
# 0.1 GHz), leakage 23 pA. DECAPx1 gives 0.3956 fF on 0.0583 um^2 (6.78 fF/um^2), DECAPx10 12.33 fF/um^2: the
# larger cell is taken. scripts/decap.py reruns that simulation; tests/test_supply.py checks the figures below
# against it and the LEF.
DECAP_CELL = "DECAPx10_ASAP7_75t_R"
DECAP_CELL_UM = (1.188, 0.27)  # its SIZE in the LEF
DECAP_CELL_FF = 3.956  # its capacitance, AC at 1 GHz, tt (above)
DECAP_CELL_ESR_OHM = 258.6  # its series resistance there
DECAP_FF_PER_UM2 = round(DECAP_CELL_FF / (DECAP_CELL_UM[0] * DECAP_CELL_UM[1]), 3)  # 12.333 fF/um^2 of cells
# Where the group's decoupling sits on each die (um^2), the same on the transmit and the receive chiplet:
#   the bump field: the group's 180 um of edge (nine 20 um columns) over the four bump rows (two signal rows, the
#     reference's and the supply bumps' two rows behind them, centres 18 um apart from y = -12 to -66), from y = -75
#     to -3: 72 um x 180 um = 12960 um^2, less a 15 x 15 um keep-out under each of its 18 bumps (four rows of 4.5
#     bumps on the 40 um pitch) for the pad, its ESD and its via stack: 12960 - 18 x 225 = 8910 um^2; the cells
#     use M1 and M2 only, so the pad wires (M5) and the bumps' supply straps pass over them;
#   the strip between the leaves and the (de)serialiser's flops: 9 um deep in every column (TX y 18 to 27 between
#     tx_mux4 and the serialiser's last flops; RX y 28 to 37 between rx_demux2 and the deserialiser) x 180 um =
#     1620 um^2, under the M3 wires that cross it.
DECAP_AREA_UM2 = {"bump field": 8910.0, "strip": 1620.0}
DECAP_FILL = 0.9  # of that area that rows of DECAPx10 fill (rows of 0.27 um cut around the keep-outs and the ends)
# The die's decoupling split between its two supplies (to its ground), half each: the clock path's supply draws
# about as much charge a UI as the data bits' (the clock path's 9.7 fJ an eighth a bit is 78 fJ a UI for the group,
# the eight data bits' some 90 fJ: the energy by block, docs/floorplan.md).
DECAP_SPLIT = {"vddd": 0.5, "vddc": 0.5}


# The group's supply bumps: the two rows behind the signal rows hold nine sites over the group's 180 um (40 um pitch,
# staggered), one of them the forwarded reference's (BUMP_REF_Y_UM): the other eight, on each chiplet, vddd 3,
# vddc 2, vss 3 (the ground carries both supplies' return).
SUPPLY_BUMPS = {"vddd": 3, "vddc": 2, "vss": 3}
# The package and interposer's share for the group in each supply and the ground, and one micro-bump: stated, not
# derived (the kit has no package): the figures that the two chiplets' networks were first tried with.
PACKAGE_OHM, PACKAGE_PH = 0.10, 100.0
BUMP_OHM, BUMP_PH = 0.03, 15.0
