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

## The decks' shared traps (design failures of the benches)

- Kit inverters in a deck run by signoff: signoff supplies the kit's own netlists, whose pins are VSS VDD A Y (not
  the A VDD VSS Y of build/kit/kit_cells.spice); a first run with the latter order was wrong and stopped.
- ngspice control-language traps:
  - `vector(n)` holds 0 .. n-1, not zeros; an unset check vector counted 3 false failures. Use `0*vector(n)`.
  - A `let` after an analysis puts the vector in that analysis's plot, and it is not found after the next analysis.
    Use `setplot const` before making results that must last.
  - Reading `x[0]` of a scalar fails ("indexing a scalar").
  - `$&name` does not take an index; copy the value to a scalar first.
