* The interposer's R and C scales for the block benches' plain decks, which include this file ahead of the bumps
* (hs_bump), the channel (hs_channel) and the forwarded reference's trace (hs_refline): the corner's own res_scale and
* cap_scale. The block benches take the line at the die's corner; a lane-level run that moves the line apart from the
* die (`--at line_res_scale=S --at line_cap_scale=S`) goes through the decks that halswing/deck.py writes, where
* line_scale_lines reads the run's scales from the corner's header.
.param line_res_scale={res_scale} line_cap_scale={cap_scale}
