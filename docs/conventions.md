# Design conventions

How the slice's circuits, netlists and benches are written. Every leaf, level and bench follows these.

## Leaves (xschem)
- One leaf a folder: `blocks/NAME/NAME.sch`, beside its block benches (`NAME_tb_WHAT.sp`) and its README.md
  (its notes, reasons and figures' history), netlisted at build by
  `scripts/netlist.sh build/netlist blocks/NAME/NAME.sch` to `build/netlist/NAME.spice` (top `.subckt` commented as
  `**.subckt`, which signoff reads). Never commit a netlist of the build; the one exception is the test cases in
  tests/cases/netlists/, eleven past netlists that tests/test_schematics.py holds the leaves to (their README.md
  says which commit netlisted each and what it guards).
- Devices use the project's own symbols `xschem/symbols/nfet.sym` and `pfet.sym` (pins d g s b; attributes
  `model`, `l`, `nfin`; the instance name must start with N, which ASAP7's OSDI devices need). Models: `nmos_lvt`,
  `pmos_lvt` (fast paths), `nmos_rvt`, `pmos_rvt` (where leakage matters), `*_slvt` where a path needs it. l = 20n
  unless a comment says why. Bulk (b) of an n device to vss, of a p device to vdd.
- Drawn in xschem as a schematic a designer reads: devices placed by function (pull-up above pull-down, the signal
  left to right, trim legs side by side beside the device they trim, clocked devices where they act), joined by drawn
  wires (`N x1 y1 x2 y2 {lab=NET}`), ports at the edges, the text beside. A wire joins a device where its end lies
  on the pin (nfet at (X,Y): d at (X+20,Y-30), g at (X-20,Y), s at (X+20,Y+30), b at (X+20,Y); pfet at (X,Y):
  s at (X+20,Y-30), g at (X-20,Y), d at (X+20,Y+30), b at (X+20,Y)). Labels (`lab_pin.sym`) stand only for the
  rails (vdd, vss, bulks) and for a code bit at the gate of its leg; every other connection is a wire. Ports are
  `ipin.sym`, `opin.sym`, `iopin.sym`, placed in the port order of the specification's blocks page; the order of
  placement in the file is the order of the `.subckt` line. `xschem/xschemrc` sets the library path.
  tests/test_schematics.py holds each leaf's netlist to its case in tests/cases/netlists (ports in order,
  devices, sizes and connections, names aside).
- Every net inside a leaf, ports but vdd and vss included, carries at least 0.15 fF to vss:
  `capa.sym` with `value="\{0.15f*cap_scale*wire_scale\}"`. A larger local wire is `\{C*cap_scale*wire_scale\}`
  with its assumed length in a comment. Every other capacitor is `\{C*cap_scale\}`, every resistor `\{R*res_scale\}`
  (xschem's `res.sym`). The interposer's parts beside the die (the channel, the bumps, the forwarded reference's trace;
  bench side) scale by line_cap_scale and line_res_scale in their place ("Channel notes", the scaling).
- A text (`T {...}`) in the schematic gives the topology and the reason for each size. Cite documents by title and
  section only.
- Trim codes c0..c11 are thermometer-coded: c0..c5 gate the n legs (1 = on), c6..c11 the p legs (0 = on). Code k
  (0..12) sets c0..c(k-1) to 0 and the rest to 1: code 0 is the strongest pull-down, code 12 the strongest pull-up.

## Levels above (SPICE written as text, `spice/NAME.sp`)
- Instances of leaves, and on every net between leaves a wire load `C... net vss {C*cap_scale*wire_scale}` whose
  comment gives the length and metal layer it assumes, from the floorplan.
- vddd feeds the data bit's blocks, vddc the clock path's; both are at {vdd} in the benches.

## Benches
- Plain ngspice decks or Python scripts that write decks; ngspice runs with one thread (`set num_threads=1`) and
  fixed seeds. `scripts/ngspice.sh DECK` runs a deck with the kit's OSDI model loaded.
- No ideal source, switch, delay or amplifier in or between the IP's blocks. Clocks and data enter through kit
  inverters (`build/kit/kit_cells.spice`, made by `scripts/kitcells.py`) fed by PWL sources with real edges; every
  block is loaded by its next stage.
- Models: `.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` (or SS, FF). Time step 1 ps or less.
