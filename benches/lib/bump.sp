* hs_bump: the micro-bump at one end of an interposer trace (data, clock or neighbour), with its pad and ESD:
* 150 fF to vss, the specification's figure, scaled by cap_scale like every other capacitor. Bench side, not IP.
* The lane puts one at each end of every trace: txpad - hs_bump - hs_channel - hs_bump - rxpad.
.subckt hs_bump pad vss
Cbump pad vss {150f*cap_scale}
.ends hs_bump
