# Notes: the operating points over the whole range (bench starts, `make starts`)

Every operating point that a bench of the sign-off starts from, run alone as its bench runs it, at each corner's
process (tt, ss, ff with its own res_scale and cap_scale) at both ends of the supply (0.665 and 0.735 V) and of the
temperature range (0 and 100 C), with wire_scale 1 and 2: 24 places. The three corners visit three of them; the
other places are inside the specification's range too, and a bench that stops there on an operating point gives no
figure at all.

    make starts   # signoff sim signoff/halswing.toml starts --corner c --at vdd=0.665,0.735 --at temp=0,100
                  #   --at wire_scale=1,2 -j 3, for c in tt ss ff; a place where one op fails fails the target

Bench starts (`python3 benches/link.py starts`, benches/starts.py; a [[bench]] that no row reads) runs, at one place:

| op | what | its bench |
|---|---|---|
| string | lane.string_levels: one tx_rstring | lane, tx_trim |
| thresholds | blocks.thresholds: 13 data rx_amp and 13 clock replicas, input tied to output, with their rx_restore loads | model, lane |
| driver_states | blocks.driver_states: a tx_driver per code 0..12 and input bit, its pad at vmid | model, lane |
| noise | blocks.rx_noise: its op, then .ac and .noise, at the code nearest vmid | model, lane |
| tx_start_cC_sK | lane.transmit_start as lane_deck runs it, segment K of the corner's lane, both transmitters at code C = 0, 6, 12, every line started at vmid | lane |
| rx_trim_sN | benches/rx_trim.py's op and 13 DC sweeps, mismatch seeds 1..30, with its ladder of shunts | rx_trim |
| tx_trim_cC | benches/tx_trim.py's transient from its operating point (.ic at its start level), codes 0 and 12, one bit | tx_trim |

It prints op_NAME_converged (1 or 0), op_NAME_method (0 direct Newton iteration, 1 gmin stepping, 2 source
stepping, 3 the transient op: the strongest that ngspice reported completing), op_NAME_rshunt_ohm for rx_trim and
the transmit start (the shunt taken, 0 for none), ops and ops_failed, and a line in words for each, and exits 1 when
one failed. The lane, the level copies and the edge and flop runs start from initial conditions (uic) and take no
operating point.

Limits of the bench: an operating point does not see the wire loads (capacitors are open at DC), so wire_scale 1 and
2 give the same ops here; the lane's own start differs with the wire loads only through its trained codes and start
levels, which only the model's training gives, so the bench takes codes 0, 6 and 12 and starts at vmid in their
place (the lane's start at its trained codes was run apart, below). Not in it: the block benches' decks
(blocks/*/*_tb_*.sp; their ops sit in .control loops with transients; no row reads them, `make blocks` runs them
at the three corners) and bench channel's RC ladder (linear, no transistor).

## The last run
`make starts` (as `make -o .venv/.installed starts`) on commit 64ad46a: 17.1 minutes wall, 2635 CPU-s, three places
at once. Every one of the 1032 operating points converged, at all 24 places (42 ops a place at tt and ss, 45 at ff,
whose lane runs three segments):

| ops a place | direct Newton | gmin stepping | source stepping | transient op | shunt beyond rx_trim's first |
|---|---|---|---|---|---|
| tt, ss (each of 8 places): 42 | 1 (string) | 38 | 3 (tx_start_c0/c6/c12_s0) | 0 | rx_trim seed 18 at tt 100 C 0.665 V, seed 22 at ss 100 C 0.735 V (1e9 ohm, both wire scales) |
| ff (each of 8 places): 45 | 1 (string) | 41 | 3 (tx_start_c0/c6/c12_s0) | 0 | rx_trim seed 28 at ff 0 C 0.735 V (1e9 ohm, both wire scales) |

No part of the transmit start took a shunt. Before the fix (transmit_start as one deck; same bench at ss, 0 C,
0.665 V, wire_scale 2; first written in 4c2354d, no record names that run's tree) the first segment's start failed at
codes 0, 6 and 12 (gmin stepping, source stepping and the transient op, about 100 s each); the design failures'
notes (The transistor lane) have the cause and the fix.

## The lane's own start at its trained codes (scratch, not committed)
The lane bench's block simulations and the logic's training on the model at ss, 0 C, 0.665 V (level copies two at
once), then its decks for both segments (the transmit start's operating points; the lane's transient not run), on
commit 64ad46a: with every wire load doubled the training ended with trained codes tx 8 / rx 3, clock 7 / 5, with
the wire loads as estimated tx 9 / rx 6, clock 8 / 5; in both, every part of both segments' starts converged with no
shunt (the first segment's data transmitter by source stepping, every other part by gmin stepping; 9.5 and 7.3
CPU-min in all). The split leaves the start where the one deck put it: at tt, at the codes and start levels of a
bench lane run at tt (tx 8 / rx 7, clock 7 / 5; first written in 4c2354d, no record names that run's tree), the 408
`.ic` values of each segment from the parts lie within 0.06 mV of those the one deck gave in that run (the largest
at nodes between off devices of tx_drive and tx_mux4; scratch).
