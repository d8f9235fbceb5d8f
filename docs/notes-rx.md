# Receiver front end: rx_amp and rx_restore (notes)

These are first-cut transistor leaves on ASAP7 (schematic, pre-layout), with lvt devices and l = 20n. Each leaf's
notes (its ports and devices, its benches and their figures, its bias, its design failures, what was not run and
what is open) are in its README, beside its schematic and its benches:

| leaf | its home |
|---|---|
| rx_amp | blocks/rx_amp/README.md (with block_rx_amp, and block_rx_frontend and block_rx_sizes, which run rx_restore too) |
| rx_restore | blocks/rx_restore/README.md (with block_rx_restore) |

Every figure there comes from the transistors (the leaves' schematic netlists, 0.15 fF per net and the estimated
wire loads) in one of the committed block benches of signoff/halswing.toml (`signoff sim signoff/halswing.toml
BENCH --corner c`, at the tt / ss / ff corners of the locked limits file; `make blocks CORNER=c` runs them all), or
in the sign-off bench rx_trim, and names its bench and corner. Figures of earlier cuts that no bench remakes were
removed.

## The forwarded reference

Between two chiplets on supplies of their own, a receiver whose threshold sits at half of its own supply sees every
ripple that the two supplies do not share at its decision. So the transmit chiplet forwards the level it sends about:
the group's string gives vmid on a divider of its own (tx_rstring: 2.9 kohm and 2.9 kohm with 1 pF, so that no
keeper's current reaches it in the data modes), which goes out through the reference's own bump (the bump field's
third row, under the clock's column; 48 um of M5 on each die) over a shielded trace (the bench's hs_refline: 2 mm,
0.26 pF/mm, a ground line each side) to the receive chiplet, where rx_vref (spice/rx_vref.sp: 1 kohm and 0.2 pF)
gives vref to the group's nine receivers. The path's time constant from the string's vmid to vref is measured by the
model's block simulations (ref_tau_ns; about 3.7 ns at tt in the CI-form run of 93e44e6) against the line level's own (level_tau_ns, 2.2 ns
at tt), so that the reference follows a ripple of the transmit supply about as the line's level does. vref feeds
gates only: at DC it is the transmitter's vmid.

The receivers do not yet decide against it: rx_amp's port vref carries 0.15 fF and no device, and its threshold
still follows its own supply (0.52 mV a mV at tt). The five cuts whose loops took vref, and why none is kept, are in
rx_amp's notes ("The forwarded reference"); the pending row rx_reference holds the aim. The model carries the
reference as the block simulations measure it (rx_ref_follow, the threshold's move a mV of vref: 0 for the leaf as
it is), so its budget between two chiplets is the figure of the slice as drawn.

## The margin scan against the receiver's current

Bench lane at tt (wire loads as estimated) and at ss with every wire load doubled, with the bench's reference current
at iref_bench x S for S = 1, 0.75, 0.5, 0.35 and 0.25 (`make scan-iref` on 2304c95, 2026-12-22 14:28 to 15:02 UTC,
transistors; the scale reaches the lane, its block simulations and the model through the deck toolkit's IREF, not
the block decks that read {iref_bench} themselves). Its page, "The margin scan against the receiver's current",
holds the table, the plot and the runs. Every lane row holds at every scale at both places; the flop-input eye at ss
with doubled wires is 0.706 UI at x1 and 0.550 to 0.595 UI below it, so the lowest scale at which that eye stays at
or above 0.6 UI is S = 1 (iref 10 uA). There the data rx_amp draws 47.4 uA at tt, 54.8 uA at ss with doubled wires
and 50.1 uA at ff (bench lane at ff at x1, wire loads as estimated), and bench model at ss gives a statistical eye
of 0.338 UI (worst bit 8; row stat_eye_width, at least 0.3). Below x0.5 the receiver's current hardly falls (27.0
to 28.4 uA at tt): the present bias does not follow iref there (rx_amp's text, "The current against iref"). At ss
with doubled wires the logic trains other codes below x1 (data line 8/5 for 7/2), and the eye at x0.75 (0.550 UI)
is narrower than at x0.5 (0.595 UI): the bound comes with the trained codes more than with the current itself.
The energy a bit at tt moves from 0.0318 pJ at x1 to 0.0298 at x0.25.

## The decks' shared traps (design failures of the benches)

- Kit inverters in a deck run by signoff: signoff supplies the kit's own netlists, whose pins are VSS VDD A Y (not
  the A VDD VSS Y of build/kit/kit_cells.spice); a first run with the latter order was wrong and stopped.
- ngspice control-language traps:
  - `vector(n)` holds 0 .. n-1, not zeros; an unset check vector counted 3 false failures. Use `0*vector(n)`.
  - A `let` after an analysis puts the vector in that analysis's plot, and it is not found after the next analysis.
    Use `setplot const` before making results that must last.
  - Reading `x[0]` of a scalar fails ("indexing a scalar").
  - `$&name` does not take an index; copy the value to a scalar first.
