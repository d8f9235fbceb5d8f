* hs_bump: the micro-bump at one end of an interposer trace (data, clock or neighbour), with its pad and ESD:
* 150 fF to vss, the specification's figure, scaled by line_cap_scale as the interposer's other capacitors are (the
* corner's cap_scale unless the run gives line_cap_scale: halswing/deck.py, line_scale_lines). Bench side, not IP.
* The lane puts one at each end of every trace: txpad - hs_bump - hs_channel - hs_bump - rxpad.
.subckt hs_bump pad vss
Cbump pad vss {150f*line_cap_scale}
.ends hs_bump
