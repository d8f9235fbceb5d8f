#!/usr/bin/env python3
"""The datasheet (docs/datasheet.md) and its plots, from the folder of ONE sign-off run, made by this script.

    python3 scripts/datasheet.py RUN_DIR --run "CI's .ci/run on a clean clone of COMMIT, DATE"
                                 [--out docs/datasheet.md] [--plots docs] [--readme README.md] [--no-report]

RUN_DIR is what `signoff run signoff/halswing.toml` leaves in build/signoff/halswing: report.json (the verdict and
every check's items), spec/values.csv (every row's figures) and a folder a bench run, spec/BENCH/CORNER (or
CORNER_wire_scale_2.0), holding its command.log ("name = number" lines, '#' lines notes) and its files (params.json,
training.json and training/training.json of the model's part, segmentK/lane.dat of the lane's decks).
--run names the run in every section and plot. --no-report reads a folder of `signoff sim` (no report.json): the
datasheet then says that it holds no verdict. --readme replaces README.md's table of results (the block of lines
starting at "| row | limit | unit |") and the "Run: " line above it with this run's.

What it reads with the project's own readers: spec/values.csv with scripts/results_table.py (read_values, table),
bench logs with scripts/wire_moves.py (read_printed) and its energy split, the lane's waveforms with
halswing/sim/waves.py, the lane's pattern from halswing/lane.py (Pattern) and its delays from halswing/measure.py
(analog_delay), the model's bathtub from halswing/model.py on the run's params.json and trained codes (its
bus_at_codes).
Missing: a figure that a bench did not print, a bench log or waveform that is absent, prints "-" and is listed in
the datasheet's last section (and on stderr); --strict makes any missing figure an error. Fails (exit 1): a missing
RUN_DIR, values.csv or report.json (without --no-report), a values.csv or log line that does not parse, a garbled
waveform table, a bathtub that disagrees with the figure its bench printed.
"""
from __future__ import annotations

import argparse
import inspect
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import results_table  # noqa: E402
import wire_moves  # noqa: E402

CORNERS = results_table.CORNERS
WIRES = (1.0, 2.0)
FIGURE_LINE = wire_moves.FIGURE_LINE
SAMPLING = [  # bench lane's sampling margins, at every corner and wire scale
    ("ck_high_mean_ps", "ck's high time, mean over the checked windows"),
    ("ck_high_min_ps", "ck's high time, least"),
    ("ck_high_max_ps", "ck's high time, greatest"),
    ("ck_flop_after_ps", "ck flop: least time from the data's last crossing to a sampling edge"),
    ("ck_flop_before_ps", "ck flop: least time from a sampling edge to the data's next crossing"),
    ("ckb_flop_after_ps", "ckb flop: least time from the data's last crossing to a sampling edge"),
    ("ckb_flop_before_ps", "ckb flop: least time from a sampling edge to the data's next crossing"),
    ("least_margin_ps", "the least of the four flop margins above"),
]
SAMPLING_EXTRA = [("ckb_high_mean_ps", "ckb's high time, mean"), ("ckb_high_min_ps", "ckb's high time, least"),
                  ("ckb_high_max_ps", "ckb's high time, greatest"),
                  ("ck_flop_edges", "ck's sampling edges counted"), ("ckb_flop_edges", "ckb's sampling edges counted"),
                  ("ck_missing_pulses", "ck pulses missing in the windows"),
                  ("ckb_missing_pulses", "ckb pulses missing in the windows")]
PLOTS = {"eye_bump": "eye_bump.png", "eye_flop": "eye_flop.png", "bathtub": "bathtub.png",
         "margin_scan": "margin_scan.png", "training": "training_trace.png"}
PROBES = {"bump": "v(rxpad)", "flop": "v(xdut.xrx.d)"}


class DatasheetError(ValueError):
    """A required input is missing or garbled."""


def fmt(value, digits=4):
    """A figure as text; None (missing) as "-"."""
    if value is None:
        return "-"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.{digits}g}"


def place_name(corner, wire):
    return corner if wire == 1.0 else f"{corner}, wires x{wire:g}"


# ------------------------------------------------------------------------------------------------------- the run

class Run:
    """One run folder: its values, its report and its benches' printed figures, each read once; every figure asked
    for and not found is recorded in `missing` (what, where)."""

    def __init__(self, folder, report=True):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such run folder")
        values_csv = self.folder / "spec" / "values.csv"
        if not values_csv.is_file():
            raise DatasheetError(f"{values_csv} is missing")
        self.values = results_table.read_values(values_csv)
        self.report = None
        if report:
            path = self.folder / "report.json"
            if not path.is_file():
                raise DatasheetError(f"{path} is missing (a folder of signoff sim has none: pass --no-report)")
            try:
                self.report = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{path}: not JSON ({error})") from None
            for key in ("verdict", "checks"):
                if key not in self.report:
                    raise DatasheetError(f"{path}: no '{key}'")
        self.missing = []
        self._logs = {}

    def rel(self, path):
        """A path inside the run as RUN/..., for the lists of what is missing."""
        try:
            return f"RUN/{Path(path).relative_to(self.folder)}"
        except ValueError:
            return str(path)

    def bench_dir(self, bench, corner, wire=1.0):
        """spec/BENCH/CORNER (wire scale 1, as signoff run names it) or spec/BENCH/CORNER_wire_scale_W; for wire
        scale 1 also CORNER_wire_scale_1.0 where CORNER is absent (a signoff sim run given --at wire_scale=1.0)."""
        base = self.folder / "spec" / bench
        if wire != 1.0:
            return base / f"{corner}_wire_scale_{wire:.1f}"
        if not (base / corner).is_dir() and (base / f"{corner}_wire_scale_1.0").is_dir():
            return base / f"{corner}_wire_scale_1.0"
        return base / corner

    def notes(self, bench, corner, wire=1.0):
        """The bench's notes at the place (its log's lines that start with '# ', without it); [] without a log."""
        log = self.bench_dir(bench, corner, wire) / "command.log"
        if not log.is_file():
            return []
        return [line[2:].strip() for line in log.read_text().splitlines() if line.startswith("# ")]

    def printed(self, bench, corner, wire=1.0):
        """{name: value} that the bench printed at the place, or None (recorded as missing) where its log is absent
        or printed no figure; a figure line that does not parse raises (wire_moves.read_printed)."""
        key = (bench, corner, wire)
        if key not in self._logs:
            log = self.bench_dir(bench, corner, wire) / "command.log"
            if not log.is_file():
                self.missing.append((f"bench {bench}'s log", place_name(corner, wire), f"{self.rel(log)} is absent"))
                self._logs[key] = None
            elif not any(FIGURE_LINE.match(line.strip()) for line in log.read_text().splitlines()):
                self.missing.append((f"bench {bench}'s figures", place_name(corner, wire), f"{self.rel(log)} printed none"))
                self._logs[key] = None
            else:
                self._logs[key] = wire_moves.read_printed(log)
        return self._logs[key]

    def figure(self, bench, corner, name, wire=1.0, count=True):
        """A printed figure, or None; a figure absent from a log that exists is recorded as missing (count)."""
        got = self.printed(bench, corner, wire)
        if got is None:
            return None
        if name not in got:
            if count:
                self.missing.append((f"{bench}.{name}", place_name(corner, wire), "not printed"))
            return None
        return got[name]

    def row(self, name, corner, wire=1.0):
        vals = self.values.get(name, {}).get((corner, wire))
        return None if not vals else vals


# ------------------------------------------------------------------------------------------------------ the text

def pins_table(slice_sp=ROOT / "spice" / "halswing_slice.sp"):
    """halswing_slice's ports, from its .subckt line, buses folded (txd0..txd3), each with its description; a port
    without one stops the script (the table would no longer be the slice's)."""
    from halswing import deck
    text = slice_sp.read_text()
    m = re.search(r"^\.subckt\s+halswing_slice\s+(.*?)(?=^[^+])", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"{slice_sp}: no .subckt halswing_slice")
    ports = " ".join(line.lstrip("+") for line in m.group(1).splitlines()).split()
    groups = []  # [name, [numbers] or None]: a bus's ports side by side fold into one row, gaps and all
    for port in ports:
        base = re.fullmatch(r"([a-z]+?)(\d+)", port)
        if base and groups and groups[-1][0] == base.group(1) and groups[-1][1] and groups[-1][1][-1] < int(base.group(2)):
            groups[-1][1].append(int(base.group(2)))
        elif base and base.group(1) in PIN_TEXT:
            groups.append([base.group(1), [int(base.group(2))]])
        else:
            groups.append([port, None])
    lines = ["| pin | side | direction | what |", "|---|---|---|---|"]
    for name, numbers in groups:
        if name not in PIN_TEXT:
            raise DatasheetError(f"halswing_slice's port {name} has no description in scripts/datasheet.py")
        side, direction, what = PIN_TEXT[name]
        what = what.format(iref_ua=deck.IREF * 1e6)
        lines.append(f"| {name if numbers is None else bus_label(name, numbers)} | {side} | {direction} | {what} |")
    return "\n".join(lines)


def bus_label(name, numbers):
    """A bus's ports as one label, each run of consecutive numbers folded: txd0..txd3; sh0, sh2..sh3, sh5..sh8."""
    runs = []
    for n in numbers:
        if runs and runs[-1][1] == n - 1:
            runs[-1][1] = n
        else:
            runs.append([n, n])
    return ", ".join(f"{name}{a}" if a == b else f"{name}{a}..{name}{b}" for a, b in runs)


PIN_TEXT = {
    "txd": ("TX", "in", "the four 2 GHz quarter-rate bits of the data line from the logic's 8:4 serialiser "
            "(halswing_top's txd), to tx_mux4; the four change together (hs_serialiser's one register on clk2), and "
            "the change must reach tx_mux4 at ph0's rising edge, where cell 0's window opens: inside a window it "
            "cuts that window's bit, and at another window's opening the bits leave out of order. Bench lane drives "
            "each txd_i 1.5 UI before its own window instead; the tolerance about ph0's edge is not measured"),
    "ph": ("TX", "in", "the four 2 GHz quarter-rate phases, 0/90/180/270 degrees (from the bench)"),
    "txclk": ("TX", "in", "the 4 GHz half-rate clock in quadrature to the data (from the bench), into the clock's "
              "replica driver"),
    "dtc": ("TX", "in", "the data transmitter's trim code c0..c11 (thermometer, tx_drive), halswing_top's dtc"),
    "ctc": ("TX", "in", "the clock transmitter's trim code c0..c11, halswing_top's ctc"),
    "enref": ("TX", "in", "reference mode: 1 holds both pads at vmid through tx_keeper (the data and the clock "
              "transmitter; the logic drives enref_d and enref_c per group)"),
    "txpad": ("TX", "out", "the data line's transmit bump"),
    "txcpad": ("TX", "out", "the forwarded clock's transmit bump"),
    "rxpad": ("RX", "in", "the data line's receive bump"),
    "rxcpad": ("RX", "in", "the forwarded clock's receive bump"),
    "txrpad": ("TX", "out", "the forwarded reference's transmit bump: the group string's vmid (no current at DC)"),
    "rxrpad": ("RX", "in", "the forwarded reference's receive bump, into rx_vref's low pass (vref for the group's "
               "nine receivers)"),
    "drc": ("RX", "in", "the data receiver's threshold trim code c0..c11 (thermometer, rx_amp), halswing_top's drc"),
    "crc": ("RX", "in", "the clock receiver's threshold trim code c0..c11, halswing_top's crc"),
    "rxd": ("RX", "out", "the four 2 GHz bits from the two rx_demux2 to the logic's 4:8 deserialiser "
            "(halswing_top's rxd); they change at four instants a UI apart, rxd0 first after rxck2's rising edge and "
            "rxd3 last, and hold one frame together only around rxck2's rising edge. How far the deserialiser's edge "
            "may sit from it is not measured; with every wire load doubled at ss, rxck2's own edge falls among their "
            "changes"),
    "rxck2": ("RX", "out", "the received clock divided by two (rx_div2, 2 GHz), the clock of hs_deserialiser's "
              "2 GHz flops: they take rxd0..3 on its rising edge (the logic's one-top model runs them on clk2)"),
    "iref": ("RX", "in", "the bench's reference current ({iref_ua:g} uA in the lane's bench, benches/lib/iref.sp), "
             "half of it into each of the data and the clock rx_amp, whose bias generator sets its current from it"),
    "sh": ("TX", "out", "the group's string's vhi on the taps' spine at the group's other columns (column K: shK; "
           "the data bit is column 0, the clock column 4), for those lines' keepers"),
    "sm": ("TX", "out", "the same for vmid"),
    "sl": ("TX", "out", "the same for vlo"),
    "vddd_t": ("TX", "supply", "the data bit's blocks on the transmit chiplet, 0.7 V +-5 % at the die"),
    "vddc_t": ("TX", "supply", "the clock path's blocks and the group's string on the transmit chiplet, the same "
               "supply as vddd_t, metered apart"),
    "vss_t": ("TX", "ground", "the transmit chiplet's ground"),
    "vddd_r": ("RX", "supply", "the data bit's blocks on the receive chiplet, 0.7 V +-5 % at the die"),
    "vddc_r": ("RX", "supply", "the clock path's blocks on the receive chiplet, the same supply as vddd_r, metered "
               "apart"),
    "vss_r": ("RX", "ground", "the receive chiplet's ground"),
}

# The register block (rtl/hs_regs.sv, its header's map; the reset values as its reset and hs_sequencer's set them).
# tests/test_datasheet.py reads every address after reset in Icarus and holds this table to it.
REGISTERS = [
    # (address, name, access, fields, reset as read after reset: {address: value})
    ("0x00", "CTRL", "R/W", "write: bit 0 = 1 starts training (ignored while training), bits 5:4 mode (0 mission, "
     "1 reference, 2 idle, 3 as idle); read: the mode in bits 5:4", {0x00: 0x0000}),
    ("0x01", "STATUS", "R", "bit 0 busy, 1 done, 2 fail, 3 timed out; bits 7:4 the present step, 11:8 the step that "
     "timed out (1 CRX, 2 DRX, 3 DTX1, 4 CTX, 9 CKC, 5 DTX2, 6 RXC, 7 ALIGN, 8 done, in that order); fail is "
     "set by any bit of RXFAIL, TXFAIL, CKFAIL or RCFAIL", {0x01: 0x0000}),
    ("0x02", "RXFAIL", "R", "bit L: data line L's receiver sweep never turned", {0x02: 0x0000}),
    ("0x03", "TXFAIL", "R", "bit L: data line L had no passing transmitter code", {0x03: 0x0000}),
    ("0x04", "CKFAIL", "R", "bits 1:0 the clocks whose receiver sweep never turned, bits 3:2 the clocks with no "
     "passing code, bits 5:4 the clocks with no error-free receiver code in the clock centring (CKC)", {0x04: 0x0000}),
    ("0x05", "TOMASK", "R", "bit L: data line L's word alignment timed out", {0x05: 0x0000}),
    ("0x06", "CYCLES", "R", "word clocks from the start of training to done (saturating at 0xFFFF)", {0x06: 0x0000}),
    ("0x07", "ALIGNED", "R", "bit L: data line L is aligned", {0x07: 0x0000}),
    ("0x08", "CKTRY", "R", "the first data transmitter sweep (DTX1) per group: bits 3:0 group 0's clock transmitter "
     "code in its last try, 7:4 that try (0 = the start code); bits 11:8, 15:12 group 1's", {0x08: 0x0808}),
    ("0x09", "RCFAIL", "R", "bit L: data line L had no error-free receiver code in the receiver centring (RXC)",
     {0x09: 0x0000}),
    ("0x0A + G", "CKWIN", "R", "groups G = 0, 1 (clock line 16 + G), the clock centring (CKC), its first sweep (the "
     "clock transmitter at CTX's code): bits 3:0 the low edge, 7:4 the high edge of the widest run of clock receiver "
     "codes at which the group's bits were error-free, bit 8 = 1 a run was found; bit 9 = 1 the second sweep ran "
     "(the run reached one end of the codes), bit 10 = 1 it ran one clock transmitter code above CTX's (0: below), "
     "bit 11 = 1 its run was kept; bits 15:12 the clock receiver's code before CKC (CRX's)",
     {0x0A: 0x6000, 0x0B: 0x6000}),
    ("0x0C + G", "CKWIN2", "R", "groups G = 0, 1, CKC's second sweep: bits 3:0 the low edge, 7:4 the high edge of its "
     "widest run, bit 8 = 1 a run was found (0 where it did not run); bits 15:12 the clock transmitter code CTX kept",
     {0x0C: 0x8000, 0x0D: 0x8000}),
    ("0x40 + 4L", "CODES", "R", "line L = 0..17 (16, 17 the clocks): bits 3:0 tx code, 7:4 rx code, 11:8 the "
     "window's low edge, 15:12 its high edge, as trained", {0x40 + 4 * i: 0x0068 for i in range(18)}),
    ("0x41 + 4L", "ERR", "R", "bits 12:0 the error register (bit k = code k had errors), bits 15:13 the bit slip "
     "(data lines)", {0x41 + 4 * i: 0x0000 for i in range(18)}),
    ("0x42 + 4L", "FORCE", "R/W", "bit 15 force, bits 3:0 the forced tx code, 7:4 the forced rx code (written above "
     "12: 12); while force is set the line's codes are the forced ones, training or not",
     {0x42 + 4 * i: 0x0068 for i in range(18)}),
    ("0x43 + 4L", "MARGIN", "R", "data lines (the clocks' read 0): bits 1:0 the margin level of the window DTX2 kept "
     "the code from (3 error-free also at rx-2 and rx+2, 2 at rx-1 and rx+1, 1 at rx only, 0 none), 7:4 that "
     "window's low edge, 11:8 its high edge", {0x43 + 4 * i: 0x0000 for i in range(18)}),
    ("0x90 + L", "RXWIN", "R", "data lines L = 0..15, the receiver centring (RXC): bits 3:0 the low edge, 7:4 the "
     "high edge of the widest run of error-free receiver codes, bit 8 = 1 a run was found, bits 15:12 the receiver "
     "code before RXC", {0x90 + i: 0x6000 for i in range(16)}),
    ("0xA0 + L", "RXSTR", "R", "data lines L = 0..15, RXC's stress checks: bits 3:0 the low edge, 7:4 the high edge "
     "of the widest run of passing receiver codes at the least stress count (the error words of the code's two "
     "checks with the group's clock receiver one code below and one above its kept CKC window; the rx code is the "
     "run's middle), bit 8 as RXWIN's; bits 15:9 that least count",
     {0xA0 + i: 0x0000 for i in range(16)}),
]


def register_table():
    lines = ["| address | register | access | fields | reset |", "|---|---|---|---|---|"]
    for addr, name, access, fields, reset in REGISTERS:
        values = sorted(set(reset.values()))
        lines.append(f"| {addr} | {name} | {access} | {fields} | {', '.join(f'0x{v:04X}' for v in values)} |")
    lines.append("| other | - | R | read 0 | 0x0000 |")
    return "\n".join(lines)


def register_resets():
    """{address: value after reset} of every address 0x00..0xFF (the others read 0)."""
    out = {a: 0 for a in range(256)}
    for *_, reset in REGISTERS:
        out.update(reset)
    return out


TRAINING_STEPS = """\
The sequencer (rtl/hs_sequencer.sv) trains all 16 data lines and both clocks, every line of a step in lockstep on
one shared code, each step with its own time-out (a step that outlasts it sets timed out and ends training; a step
whose sweep finds no code sets its lines' fail bits and the fail flag):
1. CRX: the clock receivers' thermometer sweep against vmid (the clock transmitters in reference mode), read through
   ck_mon, from code 12 down to the first code whose output is 1.
2. DRX: the data receivers' sweep against vmid (the data transmitters in reference mode, the forwarded clock
   running), read through the flops, each code the majority of seven words.
3. DTX1: the data transmitters' sweep, codes 0 to 12, a settle wait of 64 words and a PRBS7 check per code; the kept
   code is the middle of the widest error-free run. A group with no passing bit tries again with its clock's
   transmitter at the next code of 8, 7, 9, 6, 10.
4. CTX: the clocks' transmitter sweep, each code checked by the PRBS7 of its group's bits (256 words a code).
5. CKC: the clocks' centring: each clock receiver's code swept 0 to 12 under PRBS7 on its group's bits (32 words a
   code), the run of codes at which the whole group is error-free (register CKWIN); a group whose run reaches one
   end of the codes sweeps again with its clock transmitter one code inwards (register CKWIN2) and keeps that run
   and code where its middle has more passing codes on its poorer side. Each clock keeps the middle of its kept run
   (of two middle codes the lower, the upper where the run reaches code 12); a clock with none keeps its code of
   CRX and sets its CKFAIL bit (4 + G).
6. DTX2: the data transmitters' sweep again at the clocks' trained codes, each code checked at the trained receiver
   code and, for the lines that pass, at rx-1, rx+1, rx-2, rx+2; the kept code is the middle of the widest window at
   the highest margin level found (register MARGIN).
7. RXC: the data receivers' centring: every line at its trained transmitter code, one shared receiver code swept 0 to
   12 under PRBS7, each line's widest error-free run of receiver codes (register RXWIN); each code that some line
   passes is checked twice more, each group's clock receiver one code below and then one above its kept CKC window
   (the sampling instants pushed towards the bits' eye edges), and the error words of both checks are the code's
   stress count; each line keeps the middle of its widest run of passing codes at its least count (register RXSTR;
   the lower of two middle codes, the upper where the run reaches code 12); a line with no run keeps its code and
   sets its RCFAIL bit.
8. ALIGN: the framing word 0x0F; each line's bit-slip search (four matching words in a row).
Then done (STATUS bit 1), with fail (bit 2) if any fail bit is set. The transmitters start at code 8, the receivers
at code 6 (the reset values of CODES). Modes (CTRL bits 5:4): mission (the core's words at the trained codes),
reference (the data transmitters' enref set, the data held still, the clocks running), idle (the data held still,
the trained codes and word boundaries kept: mission resumes without training again)."""


# ------------------------------------------------------------------------------------------------------ sections

def sources_text():
    return ("Sources: \"transistors\" is ngspice on the schematic netlists of the leaves (xschem) and the levels "
            "above (SPICE written as text) with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and the "
            "floorplan's wire loads (no layout exists, so nothing is extracted); \"model\" is halswing/model.py on "
            "block figures that the same bench simulated in transistors at that corner; \"logic\" is the RTL in "
            "Icarus (cocotb); \"the logic's flow\" is the kit's OpenROAD flow; \"channel ladder\" is the fitted RC "
            "ladder of the channel's scikit-rf model, in ngspice.")


def training_section(run, specs):
    lines = ["| corner | training time (us), row training_time | trained codes of bit 0 tx / rx | its clock's "
             "tx / rx | training | source |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        vals = run.row("training_time", corner)
        time = results_table.cell(vals) if vals else "-"
        if not vals:
            run.missing.append(("row training_time", corner, "no figure in values.csv"))
        codes = [run.figure("model", corner, n) for n in ("code_dtc", "code_drc", "code_ctc", "code_crc")]
        state = {1.0: "trained", 0.0: "ended without trained codes"}.get(run.figure("model", corner,
                                                                                     "training_trained"), "-")
        lines.append(f"| {corner} | {time} | {fmt(codes[0])} / {fmt(codes[1])} | {fmt(codes[2])} / {fmt(codes[3])} "
                     f"| {state} | logic on the model (bench model) |")
    for corner in CORNERS:
        t = run.figure("lane", corner, "training_us", 2.0, count=False)
        stopped = run.figure("lane", corner, "training_stopped_us", 2.0, count=False)
        if run.printed("lane", corner, 2.0) is None:
            continue
        codes = [run.figure("lane", corner, n, 2.0) for n in ("code_dtc", "code_drc", "code_ctc", "code_crc")]
        if t is None and stopped is None:
            run.missing.append(("lane.training_us", place_name(corner, 2.0), "not printed"))
        time = fmt(t) if t is not None else (f"- (stopped at {fmt(stopped)})" if stopped is not None else "-")
        state = "trained" if t is not None else "ended without trained codes" if stopped is not None else "-"
        lines.append(f"| {corner}, wires x2 | {time} | {fmt(codes[0])} / {fmt(codes[1])} | {fmt(codes[2])} / "
                     f"{fmt(codes[3])} | {state} | logic on the model (bench lane's training) |")
    return "\n".join(lines)


def sampling_section(run):
    places = [(c, w) for w in WIRES for c in CORNERS]
    head = "| figure (ps unless a count) | " + " | ".join(place_name(c, w) for c, w in places) + " |"
    lines = [head, "|" + "---|" * (len(places) + 1)]
    for name, what in SAMPLING + SAMPLING_EXTRA:
        count = (name, what) in SAMPLING
        cells = [fmt(run.figure("lane", c, name, w, count=count)) for c, w in places]
        lines.append(f"| {name}: {what} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# The codes at ss with doubled wires (data tx / rx, clock tx / rx) at which the whole slice was also run from a
# supply ramp, outside the project's benches: there the lane sits at the edge of error, so bench lane's figures at
# those codes are its stimulus alone.
WIRE2X_SS_EDGE_CODES = (7, 1, 8, 6)


def wire2x_ss_note(run):
    """What bench lane's figures at ss with doubled wires stand for: at WIRE2X_SS_EDGE_CODES the note of the edge of
    error with this run's figures; at other codes, that no such run was made at them."""
    where = "At ss with every wire load doubled"
    codes = [run.figure("lane", "ss", n, 2.0) for n in ("code_dtc", "code_drc", "code_ctc", "code_crc")]
    edge = "data {} / {}, clock {} / {}".format(*WIRE2X_SS_EDGE_CODES)
    if any(c is None for c in codes):
        return (f"{where} this run holds no trained codes of bench lane; runs of the whole slice from a supply ramp at "
                f"{edge} (transistors, not among the project's benches) found the lane at the edge of error there.")
    trained = "data {} / {}, clock {} / {}".format(*(fmt(c) for c in codes))
    if tuple(codes) != WIRE2X_SS_EDGE_CODES:
        return (f"{where} this run trained {trained}. Runs of the whole slice from a supply ramp at {edge} "
                "(transistors, not among the project's benches) found the lane at the edge of error there; none was "
                "made at this run's codes.")
    figures = (f"the {fmt(run.figure('lane', 'ss', 'bit_errors', 2.0))} of "
               f"{fmt(run.figure('lane', 'ss', 'bits_checked', 2.0))} bits wrong, the flop-input eye of "
               f"{fmt(run.figure('lane', 'ss', 'eye_width_ui', 2.0))} UI and the least sampling margin of "
               f"{fmt(run.figure('lane', 'ss', 'least_margin_ps', 2.0))} ps")
    return (f"{where}, at the codes this run trained there ({trained}), the lane sits at the edge of error: runs of "
            "the whole slice at those codes from a supply ramp (transistors, not among the project's benches) left a "
            "flop-input eye under 0.5 UI with every transmit stimulus tried, the serialiser's four bits loaded at "
            "once among them, and with bench lane's neighbour edges and phases took bits wrong; "
            f"{figures} are bench lane's stimulus alone.")


# The ripple lane beside the rows' lane (bench lane, benches/link.py: RIPPLE_PLACES), its figures by name.
RIPPLE = [
    ("ripple_bit_errors", "bits wrong"),
    ("ripple_bits_checked", "bits checked"),
    ("ripple_eye_width_ui", "flop-input eye (UI)"),
    ("ripple_least_margin_ps", "least sampling margin (ps)"),
    ("ripple_rx_swing_mv", "receiver bump swing (mV)"),
    ("ripple_supply_tx_data_sine_mv", "the sine on the transmit die's data supply, peak (mV)"),
    ("ripple_supply_rx_data_sine_mv", "the sine on the receive die's data supply, peak (mV)"),
    ("ripple_stat_eye_budget_width_ui", "the model's budget eye at that place, worst bit (UI)"),
    ("ripple_stat_eye_budget_width_bit0_ui", "the model's budget eye at that place, bit 0 (UI)"),
    ("cpu_ripple_lane_s", "its transient's CPU (s)"),
]
# bench lane's note at a place outside RIPPLE_PLACES (benches/link.py)
RIPPLE_NOTE = "the ripple lane does not run at corner {corner}, wire scale {wire} (RIPPLE_PLACES)"
# The on-die supplies of the rows' lane (bench lane: each chiplet's rail at the die, over the checked bits).
ON_DIE = [(f"lane_supply_{side}_{rail}_{what}_mv", f"{die} die's {rail} supply, {text} (mV)")
          for side, die in (("tx", "transmit"), ("rx", "receive")) for rail in ("data", "clock")
          for what, text in (("mean", "mean"), ("min", "least"), ("max", "greatest"), ("drop", "IR drop"))]


def places():
    return [(c, w) for w in WIRES for c in CORNERS]


def ripple_section(run):
    """The ripple lane's figures at every place (bench lane), a place where it did not run marked so."""
    head = "| figure | " + " | ".join(place_name(c, w) for c, w in places()) + " |"
    lines = [head, "|" + "---|" * (len(places()) + 1)]
    # ripple_ran: 1 ran, 0 did not (a note says why); absent where the place is outside RIPPLE_PLACES (bench lane
    # then notes "the ripple lane does not run at corner ..."), read from its note
    ran = {}
    for c, w in places():
        ran[(c, w)] = run.figure("lane", c, "ripple_ran", w, count=False)
        if ran[(c, w)] is None and run.printed("lane", c, w) is not None:
            log = RIPPLE_NOTE.format(corner=c, wire=f"{w:g}")
            ran[(c, w)] = "outside" if log in run.notes("lane", c, w) else None
            if ran[(c, w)] is None:
                run.missing.append(("lane.ripple_ran", place_name(c, w), "not printed, and no note of RIPPLE_PLACES"))
    for name, what in RIPPLE:
        cells = [fmt(run.figure("lane", c, name, w)) if ran[(c, w)] == 1 else
                 ("not run" if ran[(c, w)] == 0 else "not run (RIPPLE_PLACES)" if ran[(c, w)] == "outside" else "-")
                 for c, w in places()]
        lines.append(f"| {what} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def on_die_section(run):
    """The on-die supplies of the rows' lane at every place (bench lane)."""
    head = "| figure | " + " | ".join(place_name(c, w) for c, w in places()) + " |"
    lines = [head, "|" + "---|" * (len(places()) + 1)]
    for name, what in ON_DIE:
        lines.append(f"| {what} | " + " | ".join(fmt(run.figure("lane", c, name, w)) for c, w in places()) + " |")
    return "\n".join(lines)


def spine_section(run):
    """The clock spine's delay to each column after the model's clock edge (the block simulation that bench lane
    runs at every place: spine_ck_colK_ps, spine_ckb_colK_ps; column 4 the root's own), and the skew across the
    group's data columns (the largest less the least)."""
    head = "| column | " + " | ".join(place_name(c, w) for c, w in places()) + " |"
    lines = [head, "|" + "---|" * (len(places()) + 1)]
    for net in ("ck", "ckb"):
        for k in range(9):
            cells = [fmt(run.figure("lane", c, f"spine_{net}_col{k}_ps", w)) for c, w in places()]
            lines.append(f"| {net}, column {k}{' (the root)' if k == 4 else ''} | " + " | ".join(cells) + " |")
        skew = []
        for c, w in places():
            got = [run.figure("lane", c, f"spine_{net}_col{k}_ps", w, count=False) for k in range(9) if k != 4]
            skew.append(fmt(max(got) - min(got)) if all(v is not None for v in got) else "-")
        lines.append(f"| {net}: skew across the eight data columns | " + " | ".join(skew) + " |")
    return "\n".join(lines)


def model_width_section(run):
    """The model's flop-input width against the lane's at every place (bench lane's model_width_err_pct; the row
    model_width_agree reads the places with the estimated wire loads)."""
    head = "| figure | " + " | ".join(place_name(c, w) for c, w in places()) + " |"
    lines = [head, "|" + "---|" * (len(places()) + 1)]
    for name, what in (("model_width_err_pct", "the model's flop-input eye width against the lane's (%)"),
                       ("eye_width_ui", "the lane's flop-input eye (UI)"),
                       ("code_drc", "the data receiver's trained code")):
        lines.append(f"| {what} | " + " | ".join(fmt(run.figure("lane", c, name, w)) for c, w in places()) + " |")
    return "\n".join(lines)


# bench lane's CPU a checked bit at each place before the lane carried the group's one resistor string (a string in
# each slice): typed in from the CI form of .ci/run on a clean clone of e898443 (bench lane's cpu_lane_segment0_s over
# its 383 checked bits), in the order of sampling_section's places: tt, ss, ff, then each with doubled wires.
CPU_BEFORE_SHARED_STRING = (0.9625, 0.8691, 1.079, 0.9411, 0.7873, 1.051)


def lane_cost_section(run):
    """The transistor lane's CPU a checked bit at every place (bench lane's cpu_lane_s_per_bit), beside the figures
    of before the group's one string (CPU_BEFORE_SHARED_STRING)."""
    places = [(c, w) for w in WIRES for c in CORNERS]
    if len(places) != len(CPU_BEFORE_SHARED_STRING):
        raise DatasheetError(f"{len(places)} places against {len(CPU_BEFORE_SHARED_STRING)} figures of before")
    lines = ["| CPU-s a checked bit (bench lane) | " + " | ".join(place_name(c, w) for c, w in places) + " |",
             "|" + "---|" * (len(places) + 1),
             "| this run: cpu_lane_s_per_bit | "
             + " | ".join(fmt(run.figure("lane", c, "cpu_lane_s_per_bit", w)) for c, w in places) + " |",
             "| before the group's one string (a string in each slice; CI form of e898443) | "
             + " | ".join(fmt(v) for v in CPU_BEFORE_SHARED_STRING) + " |"]
    return "\n".join(lines)


# The two sets of bits whose energy bench lane prints at tt: (the figures' tag, the name in the tables).
ENERGY_PATTERNS = (("", "the whole pattern"), ("_prbs", "its PRBS7 bits alone"))


def energy_gain(run, tag):
    """Bench lane's energy{tag}_gain (full swing / low swing) at tt, or None where it or a figure it is read against
    is missing; raises DatasheetError when it disagrees with the printed energies it comes from (beyond their six
    printed digits)."""
    gain = run.figure("lane", "tt", f"energy{tag}_gain")
    low = run.figure("lane", "tt", f"energy{tag}_pj_per_bit")
    full = run.figure("lane", "tt", f"full_swing{tag}_pj_per_bit")
    if gain is None or low is None or full is None:
        return None
    if not (low > 0 and abs(gain - full / low) <= 1e-4 * abs(gain)):
        raise DatasheetError(f"bench lane's energy{tag}_gain = {gain:g} is not full_swing{tag}_pj_per_bit / "
                             f"energy{tag}_pj_per_bit = {full:g} / {low:g}")
    return gain


def energy_section(run, vdd):
    out = []
    try:
        split = wire_moves.energy_split(run.folder)
    except (OSError, ValueError) as error:
        # wire_moves needs both wire scales' logs: with the doubled one absent, the estimated column alone.
        one = run.printed("lane", "tt") or {}
        split = [(k, v, None) for k, v in wire_moves.block_energies(one).items()]
        run.missing.append(("the energy by block" + (" with doubled wires" if split else ""), "tt",
                            str(error).replace(str(run.folder), "RUN")))
    total = run.figure("lane", "tt", "energy_pj_per_bit")
    total_prbs = run.figure("lane", "tt", "energy_prbs_pj_per_bit")
    if split:
        prbs = wire_moves.block_energies(run.printed("lane", "tt") or {}, prbs=True)
        lost = [block for block, *_ in split if block not in prbs]
        if lost:
            run.missing.append(("the energy by block over the PRBS7 bits", "tt",
                                "not printed for " + ", ".join(f"energy_prbs_{b}_fj" for b in lost)))
        def share(e, whole):
            if e is None or not whole:
                return "-"
            pct = 100 * e / (1e3 * whole)
            return f"{0.0 if abs(pct) < 0.05 else pct:.1f} %"  # a block's few aJ: 0.0 %, never -0.0 %
        total1 = sum(e for _, e, _ in split)
        total2 = None if any(d is None for *_, d in split) else sum(d for _, _, d in split)
        total3 = None if lost else sum(prbs[b] for b, *_ in split)
        from halswing import deck
        leaf = {deck.meter_name(path): f"{cell} ({side})" for path, (cell, side) in deck.meter_paths().items()}
        out += ["| block (its meter's instance path) | leaf (supply side) | energy a bit at tt (fJ), wires as "
                "estimated | share of the lane's | wires doubled | over the PRBS7 bits alone (fJ) | share of the "
                "lane's there |", "|---|---|---|---|---|---|---|"]
        for block, est, dbl in sorted(split, key=lambda r: -r[1]):
            out.append(f"| {block} | {leaf.get(block, '-')} | {est:.3g} | {share(est, total)} | {fmt(dbl, 3)} | "
                       f"{fmt(prbs.get(block), 3)} | {share(prbs.get(block), total_prbs)} |")
        out.append(f"| sum of the blocks | | {total1:.4g} | {share(total1, total)} | {fmt(total2)} | "
                   f"{fmt(total3)} | {share(total3, total_prbs)} |")
    else:
        out.append("The energy by block: - (bench lane's energy_*_fj at tt are missing from the run).")
    fig = {tag: {k: run.figure("lane", "tt", n) for k, n in (
        ("total", f"energy{tag}_pj_per_bit"), ("data", f"energy{tag}_data_pj_per_bit"),
        ("clock", f"energy{tag}_clock_pj_per_bit"), ("full", f"full_swing{tag}_pj_per_bit"),
        ("bits", f"energy{tag}_bits"), ("rising", f"energy{tag}_rising_edges"))} for tag, _ in ENERGY_PATTERNS}
    for tag, _ in ENERGY_PATTERNS:
        fig[tag]["gain"] = energy_gain(run, tag)
    cap = run.figure("lane", "tt", "line_capacitance_pf")

    def cells(key, show=fmt):
        return " | ".join(show(fig[tag][key]) for tag, _ in ENERGY_PATTERNS)

    def ratio(f):
        return "-" if f["total"] is None or not f["full"] else f"{f['total'] / f['full']:.3g}"

    def density(f):
        if f["bits"] and f["rising"] is not None:
            return f"{f['rising'] / f['bits']:.3f} ({fmt(f['rising'])} in {fmt(f['bits'])})"
        if f["full"] is not None and cap:
            return f"{f['full'] / (cap * vdd ** 2):.3f}"
        return "-"

    def gain(g):
        return "-" if g is None else f"{g:.3g}x the efficiency of a full-swing link"

    out += ["", "| at tt, wires as estimated | " + " | ".join(name for _, name in ENERGY_PATTERNS) + " |",
            "|---|---|---|",
            f"| the lane: one data bit plus an eighth of the clock path, pJ/bit (row energy: the whole pattern's) "
            f"| {cells('total')} |",
            f"| of which the data bit (vddd), pJ/bit | {cells('data')} |",
            f"| of which an eighth of the clock path (vddc / 8), pJ/bit | {cells('clock')} |",
            "| rising edges a bit | " + " | ".join(density(fig[tag]) for tag, _ in ENERGY_PATTERNS) + " |",
            f"| a full-swing inverter on the same channel at that density, pJ/bit (row full_swing_energy: the "
            f"whole pattern's) | {cells('full')} |",
            "| the lane against it (low swing / full swing) | "
            + " | ".join(ratio(fig[tag]) for tag, _ in ENERGY_PATTERNS) + " |",
            f"| the gain (full swing / low swing) | {cells('gain', gain)} |"]
    out += ["", "The gain is counted as in \"Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems\" "
            "(Section 6): the energy a bit of a full-swing link on the same interconnect over that of the low-swing "
            "one, at the same transition density. Both columns come from the same run of bench lane: the whole "
            "pattern is the checked bits (255 bits of PRBS7, then 64 ones and 64 zeros, whose runs hold few "
            "transitions), the second column the windows of its PRBS7 bits alone, the paper's DATA mode (a "
            "pseudo-random bit sequence). What the lane draws whatever the bits (the resistor string, the "
            "receiver amplifier's bias, the clock path) is the same a bit in both columns, while the full-swing "
            "inverter's energy follows the transitions alone: so the gain is the higher where the bits change "
            "more."]
    out += ["", "The full-swing figure is computed, not simulated (halswing/lane.py, energy_figures): "
            "C_line x vdd^2 x N_rise / N_bits, where C_line is the data line's whole capacitance, the trace's "
            "capacitance to ground and to both neighbours (read from the generated channel netlist) and the two "
            "150 fF bumps, times cap_scale"
            + (f" ({fmt(cap)} pF in this run at tt)" if cap is not None else " (- in this run)")
            + f", vdd the corner's supply ({vdd:g} V at tt), and N_rise the rising transitions among the N_bits bits "
              "of each column (each a charge of C_line from 0 to vdd, drawn from the supply as C vdd^2)"
            + "".join(f"; {name}: {density(fig[tag]).split(' ')[0]} rising edges a bit"
                      for tag, name in ENERGY_PATTERNS if density(fig[tag]) != "-") + "."]
    return "\n".join(out)


# The bus that the logic serves: 16 bits at 8 Gb/s each (the specification's bus and bit rate).
BUS_BITS = 16
BIT_RATE_HZ = 8e9


def logic_power_section(run):
    """The logic's power and area at its 1 GHz word clock, from bench flow's figures (the routed layout's
    report_power at the slow and the fast corner, with the activity flow/corner_reports.tcl states), as pJ a bit of
    the bus (power / (16 x 8 Gb/s)) beside the slice's energy a bit (row energy, bench lane at tt)."""
    power = {c: run.figure("flow", "tt", f"power_{c}_mw") for c in ("slow", "fast")}
    leak = {c: run.figure("flow", "tt", f"power_leakage_{c}_mw") for c in ("slow", "fast")}
    area = run.figure("flow", "tt", "design_area_um2")
    util = run.figure("flow", "tt", "design_utilisation_pct")
    slice_pj = run.figure("lane", "tt", "energy_pj_per_bit")
    wall = run.figure("flow", "tt", "flow_wall_s", count=False)
    cpu = run.figure("flow", "tt", "flow_cpu_s", count=False)

    def per_bit(mw):
        return None if mw is None else mw * 1e-3 / (BUS_BITS * BIT_RATE_HZ) * 1e12

    def both(mw):
        return None if mw is None or slice_pj is None else per_bit(mw) + slice_pj
    out = ["| the logic at 1 GHz (bench flow: the routed layout's report_power) | slow corner (SS, 0.63 V, 100 C) | "
           "fast corner (FF, 0.77 V, 25 C) |", "|---|---|---|",
           f"| power (mW) | {fmt(power['slow'])} | {fmt(power['fast'])} |",
           f"| of which leakage (mW) | {fmt(leak['slow'])} | {fmt(leak['fast'])} |",
           f"| a bit of the bus: power / ({BUS_BITS} bits x {BIT_RATE_HZ / 1e9:g} Gb/s) (pJ/bit) | "
           f"{fmt(per_bit(power['slow']))} | {fmt(per_bit(power['fast']))} |",
           f"| the slice's energy a bit at tt (row energy, transistors; pJ/bit) | {fmt(slice_pj)} | {fmt(slice_pj)} |",
           f"| the two together (pJ/bit) | {fmt(both(power['slow']))} | {fmt(both(power['fast']))} |",
           "", f"The logic's cells: {fmt(area)} um2, {fmt(util)} % of its core (the routed layout's "
           "report_design_area). The power is OpenSTA's vectorless estimate on the routed layout with its extracted "
           "wires, at the SDC's clocks (clk 1 GHz, clk2 2 GHz): tx_word and rxd change in half of their clock's "
           "cycles (random data), the register port, rst and ck_mon are held, and OpenSTA carries that activity "
           "through the logic (flow/corner_reports.tcl states it); the slice's figure is a transistor simulation at "
           "tt, so the two stand side by side, not as one corner."]
    if wall is not None and cpu is not None:
        out += ["", f"The logic's flow in this run: {wall:.0f} s wall, {cpu:.0f} CPU-s (bench flow's flow_wall_s and "
                "flow_cpu_s)."]
    return "\n".join(out)


# The budget between two chiplets (both forms) and the training's shortfall, as bench model prints them
# (benches/link.py's budget_figures and bus_figures): (figure, what the row says), every one a model figure at the
# corner but the sensitivities, which are block simulations'.
BUDGET_ROWS = [
    ("budget_supply_tx_mv_peak", "the budget: supply ripple on the transmitter chiplet, a sine's peak (mV)"),
    ("budget_supply_rx_mv_peak", "the budget: supply ripple on the receiver chiplet, a sine's peak (mV)"),
    ("budget_band_lo_hz", "the budget: the ripple's band swept, from (Hz)"),
    ("budget_band_hi_hz", "the budget: the ripple's band swept, to (Hz)"),
    ("budget_source_jitter_ps_rms", "the budget: the bench clock source's random jitter, rms (ps; Gaussian)"),
    ("supply_rx_threshold_mv_per_mv", "the receiver threshold's move a mV of its own supply, DC (block simulation)"),
    ("supply_tx_level_mv_per_mv", "the line's settled level's move a mV of the transmitter's supply, DC (block "
     "simulation)"),
    ("supply_tx_vmid_mv_per_mv", "the transmitter's vmid (the forwarded reference) a mV of its supply, DC (block "
     "simulation)"),
    ("supply_ref_tau_ns", "the forwarded reference's time constant, the transmitter's vmid to the receivers' vref "
     "(ns; block simulation)"),
    ("supply_rx_ref_follow", "the receiver threshold's move a mV of the forwarded reference (mV/mV; block "
     "simulation)"),
    ("supply_data_rise_ps_per_mv", "the data path's delay (rising) a mV of the receiver's supply (ps/mV; block "
     "simulation)"),
    ("supply_ck_rise_ps_per_mv", "the clock path's delay to ck a mV of the receiver's supply (ps/mV; block "
     "simulation)"),
    ("budget_worst_f_hz", "the ripple's worst frequency in the band (Hz)"),
    ("budget_v_mv", "the ripple's offset of the decision there, peak (mV)"),
    ("budget_group0_v_rx_threshold_mv", "of which the receiver's threshold on its own supply (mV)"),
    ("budget_group0_v_tx_level_mv", "of which the line's level against the forwarded reference (mV)"),
    ("budget_t_ps", "the ripple's move of the decision instant there, peak (ps; the worse group)"),
    ("budget_noise_mv_rms", "the budget's Gaussian noise at the decision: the receiver's own, rms (mV)"),
    ("budget_jitter_ps_rms", "the budget's Gaussian jitter at the flop: the clock path's own and the source's, rms "
     "(ps)"),
    ("stat_eye_budget_nosupply_width_ui", "statistical eye at 1e-12 under the budget without its ripple, worst bit "
     "(UI)"),
    ("stat_eye_budget_width_ui", "stat_eye_budget_width: statistical eye at 1e-12 under the whole budget (the "
     "ripple bounded), worst bit at its trained codes (UI; aim 0.5, no row of the locked limits yet)"),
    ("stat_eye_budget_margin_ui", "its margin over the 0.3 UI a row of it would ask (UI)"),
    ("budget_supply_tolerated_0p3ui_mv_peak", "the largest ripple on both chiplets that keeps that eye at 0.3 UI "
     "(mV peak)"),
    ("budget_gauss_supply_tx_mv_rms", "the budget's Gaussian form: supply noise on the transmitter chiplet, rms "
     "over the band (mV)"),
    ("budget_gauss_supply_rx_mv_rms", "the budget's Gaussian form: supply noise on the receiver chiplet, rms over "
     "the band (mV)"),
    ("budget_gauss_noise_mv_rms", "the Gaussian form's noise at the decision, all terms, rms (mV; the worse group)"),
    ("budget_gauss_jitter_ps_rms", "the Gaussian form's jitter at the flop, all terms, rms (ps; the worse group)"),
    ("stat_eye_budget_gauss_width_ui", "stat_eye_budget_gauss_width: statistical eye at 1e-12 under the Gaussian "
     "form, worst bit at its trained codes (UI)"),
    ("stat_eye_budget_gauss_margin_ui", "its margin over 0.3 UI (UI)"),
    ("budget_gauss_supply_tolerated_0p3ui_mv_rms", "the largest Gaussian supply noise on both chiplets that keeps "
     "that eye at 0.3 UI (mV rms)"),
    ("stat_eye_shortfall_ui", "the training's shortfall: the largest of the 16 bits' widest eye over every code pair "
     "less its eye at the trained codes (UI; aim 0.02)"),
    ("stat_eye_shortfall_bit", "the bit of that shortfall"),
]


# The receivers' supply figures with the forwarded reference, as bench model prints them (benches/link.py's
# reference_figures): block simulations on the transistors at the corner, and the clock crossing through the
# model's clock edge at the trained codes.
REF_ROWS = [
    ("ref_rx_threshold_dc_mv_per_mv", "the data receiver's threshold a mV of its own chiplet's supply, the reference "
     "held, DC (mV/mV; aim at most 0.1)"),
    ("ref_rx_threshold_band_rms_mv_per_mv", "the same as rms over 10 MHz to 1 GHz (mV/mV; aim at most 0.1)"),
    ("ref_rx_clock_threshold_dc_mv_per_mv", "the clock receiver's threshold a mV of its own chiplet's supply, DC "
     "(mV/mV)"),
    ("ref_follow", "the threshold a mV of the forwarded reference, DC (mV/mV; 0 while rx_amp's bias takes none of it)"),
    ("ref_tau_ns", "the reference path's time constant, the string's vmid to vref (ns)"),
    ("ref_tx_line_less_threshold_mv_per_mv", "the line's level less the threshold a mV of the transmit chiplet's "
     "supply, DC (mV/mV; aim at most 0.1)"),
    ("ref_clock_crossing_rx_ps_per_mv", "the clock's sampling edge a mV of the receive chiplet's supply (ps/mV; the "
     "worse of ck and ckb; aim at ss at most 0.2)"),
    ("ref_clock_crossing_tx_ps_per_mv", "the clock's sampling edge a mV of the transmit chiplet's supply (ps/mV; aim "
     "at ss at most 0.2)"),
]


def ref_rows(run):
    """The model section's rows of the receivers' supply figures with the forwarded reference (REF_ROWS), from bench
    model at every corner."""
    return [f"| {what} | " + " | ".join(fmt(run.figure("model", c, name)) for c in CORNERS)
            + " | block simulations (transistors) and the model's clock edge (bench model) |" for name, what in REF_ROWS]


def budget_rows(run):
    """The model section's rows of the budget between two chiplets (its bounded form and its Gaussian form) and of
    the training's shortfall (BUDGET_ROWS), each from bench model at every corner."""
    return [f"| {what} | " + " | ".join(fmt(run.figure("model", c, name)) for c in CORNERS) + " | model (bench model) |"
            for name, what in BUDGET_ROWS]


def model_section(run):
    names = [("model_noise_mv_rms", "receiver's input-referred noise, rms (mV; Gaussian, from .noise of rx_amp)",
              "model"),
             ("model_jitter_ps_rms", "clock path's random jitter, rms (ps; that noise over the clock line's slope)",
              "model"),
             ("flop_aperture_ps", "the flop's aperture (ps): the larger data-edge direction's setup + hold, each about "
              "that direction's own flip; the statistical eye loses this", "model"),
             # flop_setup_ps and flop_hold_ps are each half of one window (halswing/blocks.py, measure_aperture and
             # stuck_flop), so they are equal; named for what they are, not as a setup and a hold time
             ("flop_setup_ps", "the half-window the model keeps before the sampling instant (ps): half the flop's "
              "window over both data-edge directions, from the window's start to its middle (flop_setup_ps; not a "
              "setup time)", "model"),
             ("flop_hold_ps", "the half-window the model keeps after the sampling instant (ps): the window's other "
              "half, equal to the row above by construction (flop_hold_ps; not a hold time); wider than half the "
              "aperture, as the window spans both directions, whose flips differ", "model"),
             ("latency_ps", "latency from the first checked bit's mux window to its rxd sample (ps)", "lane")]
    lines = ["| figure | " + " | ".join(CORNERS) + " | bench |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for name, what, bench in names:
        cells = [fmt(run.figure(bench, c, name)) for c in CORNERS]
        src = ("block simulations (transistors) at the corner, as the model takes them (bench model)"
               if bench == "model" else "transistors (bench lane)")
        lines.append(f"| {what} | " + " | ".join(cells) + f" | {src} |")
    lines += ref_rows(run)
    lines += budget_rows(run)
    long_bits = [run.figure("model", c, "long_bits") for c in CORNERS]
    long_err = [run.figure("model", c, "long_errors") for c in CORNERS]
    lines.append("| the model's long run: errors in bits (PRBS7 through each of the 16 bits) | "
                 + " | ".join(f"{fmt(e)} in {fmt(b)}" for e, b in zip(long_err, long_bits))
                 + " | model (an estimate, with the noise and jitter above) |")
    return "\n".join(lines)


def report_section(run, pending, specs):
    out = []
    if run.report is None:
        out.append("This folder is a `signoff sim` run's: it has no report.json, so no verdict and no check's items "
                   "are shown here (--no-report).")
    else:
        rep = run.report
        out.append(f"Verdict of the run: SIGNOFF {rep['verdict']}."
                   + (f" Not run: {', '.join(rep['not_run'])}." if rep.get("not_run") else ""))
        out += ["", "| check | status | item | what signoff wrote | open item (signoff/pending) |", "|---|---|---|---|---|"]
        any_missed = False
        for name, result in rep["checks"].items():
            items = [i for i in result.get("items", []) if i.get("status") != "pass"]
            if result.get("status") not in ("pass", "n/a") or items:
                for item in items or [{"name": "-", "status": result.get("status"), "text": ""}]:
                    any_missed = True
                    text = str(item.get("text", "")).replace("|", "/").replace("\n", " ")
                    out.append(f"| {name} | {item.get('status')} | {item.get('name')} | {text} | "
                               f"{item.get('pending', '-')} |")
            for note in result.get("notes", []):
                out.append(f"| {name} | note | - | {str(note).replace('|', '/')} | - |")
        if not any_missed:
            out.append("| - | - | - | every item passed | - |")
    benches = sorted({s["figure"].partition(".")[0] for s in specs})
    absent = [b for b in benches if not (run.folder / "spec" / b).is_dir()]
    out += ["", "Benches that a row reads and that left no folder in this run (not run): "
            + (", ".join(absent) if absent else "none") + ". Not run by the sign-off at all: the block benches "
            "(`make blocks`, the figures in the leaves' texts) and the longer sweeps of the make targets."]
    out += ["", "Open items (signoff/pending, as the tree holds it):", ""]
    if pending:
        out += [f"- `{key}`: {reason}" for key, reason in pending]
    else:
        out.append("- none")
    return "\n".join(out)


def read_pending(path):
    """[(key, reason)] of signoff/pending; a line without a reason stops the script."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the line {line!r} has no reason")
        out.append((key, reason.strip()))
    return out


# ------------------------------------------------------------------------------------------------------- plots

def lane_segments(folder):
    """The segment folders of one bench lane run, in order, with the pattern each carried (lane.Pattern.segments of
    their count, as benches/link.py ran them) and the t_start of lane.lane_deck."""
    from halswing import lane
    segs = sorted(folder.glob("segment*"), key=lambda p: int(re.sub(r"\D", "", p.name) or -1))
    if not segs:
        raise FileNotFoundError(f"{folder} holds no segment folder")
    if [p.name for p in segs] != [f"segment{k}" for k in range(len(segs))]:
        raise DatasheetError(f"{folder}: segment folders {[p.name for p in segs]} are not segment0..")
    t_start = inspect.signature(lane.lane_deck).parameters["t_start"].default
    return list(zip(segs, lane.Pattern().segments(len(segs)))), t_start


def lane_eye(folder, node, vdd, threshold):
    """eye_lines of one node over the checked bits of every segment of a lane run (each segment's window shifted by
    its own delay from the mux windows to the node, lane.analog_delay at `threshold`, or at the middle of the node's
    range when None). Raises FileNotFoundError on a missing lane.dat, ValueError on a garbled one, DatasheetError
    when a record's end does not match the pattern it should carry."""
    from halswing import lane, measure, plots
    from halswing.sim import waves
    probe = PROBES[node]
    segments, t_start = lane_segments(folder)
    out = []
    for seg_dir, pattern in segments:
        dat = seg_dir / "lane.dat"
        if not dat.is_file():
            raise FileNotFoundError(f"{dat} is missing")
        data = waves.read_wrdata(dat, [probe])
        t, v = data["time"], data[probe]
        bits, n_pre, n_checked = pattern.bits()
        nb = -(-len(bits) // 4) * 4
        t_end = t_start + nb * lane.UI + 4 * lane.UI
        if abs(t[-1] - t_end) > 2e-12:
            raise DatasheetError(f"{dat} ends at {t[-1]:.4g} s, its segment's pattern at {t_end:.4g} s")
        t_bits = t_start + np.arange(len(bits)) * lane.UI
        checked = slice(n_pre, n_pre + n_checked)
        t0, t1 = t_bits[n_pre], t_bits[n_pre] + n_checked * lane.UI
        inside = v[(t > t0) & (t < t1 + 8 * lane.UI)]
        thr = 0.5 * (inside.max() + inside.min()) if threshold is None else threshold
        delay, _, _ = measure.analog_delay(t, v, bits[checked], t_bits[checked], thr)
        out += plots.eye_lines(t, v, lane.UI, t0 + delay, t1 + delay)
    return out


def make_plots(run, run_name, plot_dir, corners_vdd):
    """Every plot that the run's files allow; {key: (file name, caption) or None}, a None recorded as missing."""
    from halswing import lane, plots
    plot_dir.mkdir(parents=True, exist_ok=True)
    made = {}

    def gone(key, why):
        run.missing.append((f"plot {PLOTS[key]}", "", why))
        stale = plot_dir / PLOTS[key]
        if stale.exists():
            stale.unlink()  # never leave another run's plot beside this run's datasheet
        made[key] = None

    short = "drawn by scripts/datasheet.py from " + (run_name if len(run_name) <= 90 else run_name[:87] + "...")
    for node, key in (("bump", "eye_bump"), ("flop", "eye_flop")):
        panels, why = [], []
        for corner in CORNERS:
            folder = run.bench_dir("lane", corner)
            vdd = corners_vdd[corner]
            if node == "bump":
                thr_mv = run.figure("lane", corner, "bump_threshold_mv", count=False)
                threshold = None if thr_mv is None else thr_mv * 1e-3
                label_thr = "the data receiver's threshold at its code" if thr_mv is not None else "no threshold"
            else:
                threshold, label_thr = vdd / 2, "vdd/2"
            try:
                lines = lane_eye(folder, node, vdd, threshold if node == "flop" else None)
            except FileNotFoundError as error:
                why.append(f"{corner}: {str(error).replace(str(run.folder), 'RUN')}")
                continue
            except DatasheetError:
                raise
            except ValueError as error:
                if "no delay makes" not in str(error):
                    raise
                why.append(f"{corner}: {error}")
                continue
            width = run.figure("lane", corner, "bump_eye_width_ui" if node == "bump" else "eye_width_ui", count=False)
            panels.append((f"{corner}: eye {fmt(width, 3)} UI; line: {label_thr}", lines, threshold))
        for w in why:
            run.missing.append((f"eye at the {node}", w.split(":")[0], w.split(": ", 1)[1]))
        if not panels:
            gone(key, "no lane waveform in the run")
            continue
        where = "receiver bump v(rxpad)" if node == "bump" else "flop input v(xdut.xrx.d)"
        plots.plot_eyes(panels, lane.UI, plot_dir / PLOTS[key], f"eye at the {where}, checked bits of every "
                        "segment (transistors, bench lane)", note=short)
        made[key] = (PLOTS[key], f"The eye at the {where} at each corner with wire loads as estimated, the 383 "
                     "checked bits of every segment of bench lane pooled, drawn by scripts/datasheet.py "
                     f"(halswing/plots.py) from that bench's waveforms (transistors; {run_name})"
                     + (f"; no eye at {', '.join(w.split(':')[0] for w in why)}" if why else ""))
    # The model's bathtub of bit 0 at its trained codes, and bench model's margin scans.
    curves, scans = [], []
    for corner in CORNERS:
        folder = run.bench_dir("model", corner)
        params_json, training_json = folder / "params.json", folder / "training.json"
        if params_json.is_file() and training_json.is_file():
            curves.append((corner, *bathtub(run, corner, params_json, training_json)))
        else:
            run.missing.append(("the bathtub of bit 0", corner,
                                f"{run.rel(params_json)} or {run.rel(training_json)} is absent"))
        if (folder / "margin_scan.png").is_file():
            scans.append((corner, folder / "margin_scan.png"))
        else:
            run.missing.append(("bench model's margin_scan.png", corner, "absent"))
    if curves:
        plots.plot_bathtub([(f"{c}: {fmt(w, 3)} UI at 1e-12", t, b, m) for c, t, b, m, w in curves],
                           plot_dir / PLOTS["bathtub"], "bathtub of bit 0 at its trained codes (model)", note=short)
        made["bathtub"] = (PLOTS["bathtub"], "The bathtub of bit 0: the statistical eye's bit error rate against "
                           "the instant at the receiver bump, the larger of the two flops' (dotted: their decision "
                           "instants), at the codes the logic trained it to, drawn by scripts/datasheet.py "
                           "(halswing/plots.py) from halswing.model on the run's "
                           f"params.json of bench model at each corner (model; {run_name}); the eye width printed "
                           "is less the flop's aperture and the front end's delay spread")
    else:
        gone("bathtub", "no params.json of bench model in the run")
    if scans:
        plots.side_by_side([p for _, p in scans], [c for c, _ in scans], plot_dir / PLOTS["margin_scan"],
                           "margin scan: statistical eye width against threshold offset (model, bench model)",
                           note=short)
        made["margin_scan"] = (PLOTS["margin_scan"], "Bench model's margin scans (its margin_scan.png at each "
                               "corner, drawn by benches/link.py, set side by side by scripts/datasheet.py): the "
                               "statistical eye width at 1e-12 of bit 0 and of the worst bit against "
                               f"an offset of the receiver's threshold (model; {run_name})")
    else:
        gone("margin_scan", "no margin_scan.png of bench model in the run")
    panels = []
    for corner in CORNERS:
        path = run.bench_dir("model", corner) / "training" / "training.json"
        if not path.is_file():
            run.missing.append(("the training's trace", corner, f"{run.rel(path)} is absent"))
            continue
        try:
            res = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
        if "trace" not in res:
            raise DatasheetError(f"{path}: no trace")
        series = {}
        for line, label in ((0, "bit 0"), (16, "clock 0")):
            for which in ("tx", "rx"):
                series[f"{label} {which}"] = plots.trace_series(res["trace"], line, which)
        panels.append((f"{corner}: {fmt(res.get('training_us'))} us to done", series))
    if panels:
        plots.plot_training(panels, plot_dir / PLOTS["training"], "training of the 16-bit bus: bit 0 and its "
                            "group's clock (logic in Icarus on the model)", note=short)
        made["training"] = (PLOTS["training"], "The training's trace: the code each of bit 0's and its group's "
                            "clock's transmitter and receiver left, against the time of the logic's run, and the "
                            "error words that a code's PRBS7 check counted (the transmitter sweeps DTX1, CTX, DTX2 "
                            "and the receiver centring RXC; a clock's count is its group's sum), drawn by "
                            "scripts/datasheet.py (halswing/plots.py) from halswing.training's trace in bench "
                            "model's training/training.json at each corner "
                            f"(logic on the model; {run_name})")
    else:
        gone("training", "no training trace of bench model in the run")
    return made


def bathtub(run, corner, params_json, training_json):
    """(t_ps, ber, decision instants, width_ui) of bit 0's statistical eye at its trained codes, from the run's
    params.json and training.json of bench model at the corner (halswing/model.py's bus_at_codes, as bench model set
    the bus); the width must equal what bench model printed for bit 0 (stat_eye_width_bit0_ui)."""
    from halswing import model
    params = model.Params.from_json(params_json)
    try:
        codes = {int(k): v for k, v in json.loads(training_json.read_text())["codes"].items()}
    except (json.JSONDecodeError, KeyError) as error:
        raise DatasheetError(f"{training_json}: no codes ({error})") from None
    bus = model.bus_at_codes(params, codes)
    eye = bus.stat_eye(0, codes[0]["tx"], codes[0]["rx"])
    printed = run.figure("model", corner, "stat_eye_width_bit0_ui")
    if printed is not None and abs(printed - eye["width_ui"]) > 1e-3:
        raise DatasheetError(f"the bathtub of bit 0 at {corner} gives {eye['width_ui']:.4f} UI, bench model printed "
                             f"{printed:.4f}: the plot would not be the run's")
    marks = [eye[k] for k in ("t_even_ps", "t_odd_ps") if k in eye]
    return eye["t_ps"], eye["ber"], marks, eye["width_ui"]


# ---------------------------------------------------------------------------------------------------- assembly

def figure_md(made, key, alt, rel):
    if made.get(key) is None:
        return f"- {alt}: - (not in this run; listed below)"
    name, caption = made[key]
    return f"![{alt}]({rel(name)})\n\n{caption}."


def corner_table(corners):
    lines = ["| corner | process | vdd (V) | temperature (C) | res_scale | cap_scale | wire_scale |",
             "|---|---|---|---|---|---|---|"]
    for c in corners:
        par = c.get("params", {})
        lines.append(f"| {c['name']} | {c.get('process', '-')} | {c['vdd']:g} | {c['temp']:g} | "
                     + " | ".join(fmt(par.get(k)) for k in ("res_scale", "cap_scale", "wire_scale")) + " |")
    return "\n".join(lines)


def datasheet(run, run_name, specs, corners, pending, made, out_dir, plot_dir):
    """The datasheet's text; links to the plots in plot_dir and to docs/ relative to out_dir."""
    layout = ROOT / "docs" / "layout.png"

    def rel(name, folder=None):
        return os.path.relpath(Path(folder or plot_dir) / name, out_dir)
    sections = []
    sections.append(f"""# halswing: datasheet

Made by `scripts/datasheet.py` from the folder of one run: **{run_name}**. Every figure below is from that run
unless it says otherwise, and each names its source: transistors, model, logic (Icarus) or the logic's flow.
A "-" is a figure that the run does not hold; the last section lists each one.

## 1. What it is

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit, between two chiplets on a passive
silicon interposer (a 2 mm trace, a micro-bump with 150 fF of pad and ESD at each end), on the ASAP7 FinFET models.
One data bit and its forwarded 4 GHz clock are transistors (halswing_slice: tx_mux4, tx_pulse, tx_drive, tx_keeper,
tx_rstring on the transmit side; rx_amp, rx_restore, rx_databuf, rx_clkbuf, two rx_saff, rx_div2, two rx_demux2 on the receive
side; the clock through replicas of the same driver and amplifier). The 16-bit bus, two groups of eight bits each
with its forwarded clock, is SystemVerilog logic (rtl/: serialisers, deserialisers with word alignment, PRBS7,
registers, the training sequencer) and a Python model built from block simulations at each corner
(halswing/model.py). The line rests near mid-supply and swings by about a hundred millivolts (row rx_swing in
section 2 holds this run's figure at every corner). No layout exists: every transistor figure is from the schematic
netlists with estimated wire loads.

Supplies: each chiplet has its own, 0.7 V +-5 %, reached through a network of its own (section 3), each split in two
rails, vddd_t / vddd_r for the data bit's blocks and vddc_t / vddc_r for the clock path's, so that energy a bit =
(E(vddd_t + vddd_r) + E(vddc_t + vddc_r) / 8) / bits, each metered at the slice's port (the network's own loss is
not the slice's); the receivers' reference is forwarded from the transmitter's string (iref is the receive
chiplet's reference current). Temperature 0 to 100 C. The corners of every bench (the specification's, from the
locked limits file; res_scale and cap_scale multiply every resistor and capacitor, wire_scale every estimated wire
load, and the rows "*_wire2x" run at wire_scale 2):

{corner_table(corners)}

### Pins (halswing_slice, in its port order)

{pins_table()}

### Modes, registers and training

Modes: mission, reference and idle (register CTRL). The register block (rtl/hs_regs.sv) is one 16-bit word an 8-bit
address on the 1 GHz word clock, read one word clock after the address; L is a line, 0..15 the data bits, 16 and 17
the clocks of groups 0 and 1. The reset values are as read after reset (tests/test_datasheet.py reads every address
in Icarus).

{register_table()}

{TRAINING_STEPS}

Its time to trained codes at each corner (row training_time, and the codes of bit 0 and its clock that the lane
then ran at):

{training_section(run, specs)}""")
    sections.append(f"""## 2. Every row of the specification

Every row at every corner, with wire loads as estimated and with every one of them doubled (wires x2), as
`scripts/results_table.py` makes it from the run's spec/values.csv ({run_name}); the limits are the
specification's (the locked limits file). A "-" is a place where the row does not run or the run gave no value
(section 7 lists the run's misses).

{results_table.table(run.values, specs)}

What bench lane's figures at ss with every wire load doubled stand for: section 3, after the sampling margins.

{sources_text()}""")
    sections.append(f"""## 3. Sampling margins (transistors, bench lane)

Where each flop takes its bit in the transistor lane, at vdd/2 on every node (the flop's own offset not counted),
over the checked bits of every segment of bench lane at each corner and wire scale ({run_name}): the high time of
the sampling clock and the least time from the data's last crossing to a sampling edge (after) and from the edge
to the data's next crossing (before), for the flop on ck and the flop on ckb.

{sampling_section(run)}

{wire2x_ss_note(run)}

The model against the lane at every place, on the same bits, codes and neighbour patterns (bench lane; the model's
figure from block simulations on the transistors, the lane's from the transistors):

{model_width_section(run)}

### The group's clock spine

The six clock nets run from the clock's column (4) along the group on M6 to the eight data columns, an RC ladder of
20 um segments with each bit's clock pins at its tap (spice/halswing_slice.sp, rx_spine); the lane's data bit sits
at the far column 0. Each column's rising edge after the clock edge that the model's clock front end gives (the
group's load lumped at the root), from the block simulation that bench lane runs at each place (transistors, ps);
the model gives each data line its column's instant:

{spine_section(run)}

### Each chiplet on its own supply network

Each chiplet's data and clock supplies and its ground reach the die from the bench through the package and
interposer, the group's supply micro-bumps and the on-die decoupling (benches/lib/supply.sp; its values and what each
rests on in its header and in docs/notes-supply.md). The rows' lane runs so at every place; its on-die supplies over
the checked bits:

{on_die_section(run)}

### The ripple lane (a figure, not a row)

Beside the rows' lane, bench lane runs the same deck with a sine of 14 mV peak on each chiplet's bench supply at the
band's worst frequency for the model's budget eye, the two chiplets in opposite phase, and 0.5 ps rms of random
jitter on every bench edge from a fixed seed (transistors; the model's budget eye beside it is the model's). No row
reads these figures; where they miss, signoff/pending says so:

{ripple_section(run)}

The range's other ends (the two chiplets' supplies at opposite ends of +-5 % at tt, the die at ss with the
interposer's R and C at -15 % and at ff at +15 %) are not part of this run: `make range-ends` runs them, and its last
run is recorded in its own page, "The range's other ends" (docs/range_ends.md).

The transistor lane's cost: its transient's CPU over its checked bits at each place, against the same figure before
the lane carried the group's one resistor string with nine keepers (the three more tx_driver copies on a third copy
of the channel cost most of the difference):

{lane_cost_section(run)}""")
    sections.append(f"""## 4. Energy a bit (transistors, bench lane at tt)

Each block's share of the energy a bit, from a meter in its supply (the clock path's blocks counted an eighth, as
in the row energy), over the checked bits, as `scripts/wire_moves.py` splits it, and over their PRBS7 bits alone,
both from the same run ({run_name}); then the lane against a full-swing link on the same channel, for each:

{energy_section(run, next(float(c['vdd']) for c in corners if c['name'] == 'tt'))}

### The logic's power and area at 1 GHz (the logic's flow)

{logic_power_section(run)}""")
    sections.append(f"""## 5. What the model assumes; aperture and latency

The model (halswing/model.py) adds a Gaussian noise at the receiver's input at each decision and a Gaussian jitter
on each decision instant; the statistical eye counts both at 1e-12, and the long runs draw them from fixed seeds
({run_name}):

{model_section(run)}

A short transistor run proves no low error rate: the lane checks 383 bits a corner; a rate from the model is an
estimate with the noise and jitter above.""")
    plot_lines = [
        "## 6. Plots", "",
        f"![channel loss]({rel('channel_loss.png', ROOT / 'docs')})", "",
        "The channel's loss, |S21| of the scikit-rf model and of its fitted ladder, DC to 16 GHz: drawn by "
        "`scripts/make_channel.py --plot docs/channel_loss.png` from halswing/channel.py on the tree of d935f92 "
        "(the channel model in Python, no simulation; neither file has changed since; not this run: the ladder's "
        "figures of this run are the channel rows of section 2).", "",
        figure_md(made, "eye_bump", "eye at the receiver bump", rel), "",
        figure_md(made, "eye_flop", "eye at the flop input", rel), "",
        figure_md(made, "bathtub", "bathtub of bit 0 (model)", rel), "",
        figure_md(made, "margin_scan", "margin scans (model)", rel), "",
        figure_md(made, "training", "training trace (logic on the model)", rel), "",
    ]
    if layout.is_file():
        plot_lines += [f"![the logic's layout]({rel('layout.png', ROOT / 'docs')})", "",
                       "The logic's layout (docs/layout.png, drawn by scripts/layout_png.py from the routed GDS of "
                       "the run that its title names: not made by this script)."]
    else:
        run.missing.append(("the logic's layout", "", "docs/layout.png is absent"))
        plots_missing = "- the logic's layout: - (docs/layout.png is absent)"
        plot_lines.append(plots_missing)
    sections.append("\n".join(plot_lines))
    # Section 7 last, so that every missing figure above is in its list.
    body = report_section(run, pending, specs)
    miss = ["", "Figures this datasheet asked the run for and did not find (each printed \"-\" above; RUN is the run's folder):", ""]
    if run.missing:
        miss += [f"- {what}" + (f" at {where}" if where else "") + f": {why}" for what, where, why in run.missing]
    else:
        miss.append("- none")
    sections.append("## 7. What was not run, and what is missed\n\n" + body + "\n" + "\n".join(miss))
    return "\n\n".join(sections) + "\n"


def update_readme(path, run_name, table):
    """README.md with its table of results and the "Run: " line above it replaced by this run's."""
    lines = Path(path).read_text().splitlines()
    try:
        head = next(k for k, line in enumerate(lines) if line.startswith("| row | limit | unit |"))
    except StopIteration:
        raise DatasheetError(f"{path}: no table of results (a line starting '| row | limit | unit |')") from None
    end = head
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    above = head - 1
    while above >= 0 and not lines[above].strip():
        above -= 1
    if above < 0 or not lines[above].startswith("Run: "):
        raise DatasheetError(f"{path}: the line above the table of results does not start with 'Run: '")
    new = (lines[:above] + [f"Run: {run_name} (`scripts/results_table.py` on its spec/values.csv; wires x2: every "
                            "wire load doubled)."] + lines[above + 1:head] + table.splitlines() + lines[end:])
    Path(path).write_text("\n".join(new) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--run", required=True, help="the run's name: which run, on which commit, when")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--plots", default=None, help="the folder of the plots (default: the datasheet's)")
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "halswing.limits.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("--readme", default=None, help="README.md whose table of results to replace")
    ap.add_argument("--no-report", action="store_true", help="a folder of signoff sim: no report.json")
    ap.add_argument("--strict", action="store_true", help="any missing figure is an error")
    args = ap.parse_args(argv)
    if not args.run.strip():
        raise DatasheetError("--run is empty: name the run")
    limits = tomllib.loads(Path(args.limits).read_text())
    specs = limits["spec"]
    corners_vdd = {c["name"]: float(c["vdd"]) for c in limits["corner"]}
    if set(CORNERS) - set(corners_vdd):
        raise DatasheetError(f"{args.limits}: corners {sorted(corners_vdd)}, need {CORNERS}")
    run = Run(args.run_dir, report=not args.no_report)
    pending = read_pending(args.pending)
    out = Path(args.out)
    plot_dir = Path(args.plots) if args.plots else out.parent
    made = make_plots(run, args.run, plot_dir, corners_vdd)
    text = datasheet(run, args.run, specs, limits["corner"], pending, made, out.parent, plot_dir)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if args.readme:
        update_readme(args.readme, args.run, results_table.table(run.values, specs))
    if run.missing:
        print(f"datasheet: {len(run.missing)} figures missing from the run (listed in section 7 of {out}):",
              file=sys.stderr)
        for what, where, why in run.missing:
            print(f"  {what}" + (f" at {where}" if where else "") + f": {why}", file=sys.stderr)
        if args.strict:
            raise DatasheetError(f"{len(run.missing)} figures missing (--strict)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
