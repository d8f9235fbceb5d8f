* hs_chiplet_supply: one chiplet's supplies and ground for the group, from the bench's supply vdd_b and the bench's
* ground vss_b (the package's planes) to the die's on-die nodes vddd, vddc (the data bits' and the clock path's
* supplies) and vss. Bench side, not IP: the transistor lane puts one under each chiplet (halswing/lane.py,
* lane_deck). Each supply and the ground: the package and interposer's share for the group, then the group's supply
* micro-bumps in parallel, then on the die each supply's decoupling to vss with its series resistance.
*   package and interposer   0.10 ohm and 100 pH in each of vddd, vddc and vss: stated (the kit has no package);
*                            the figures that the two chiplets' networks were first tried with (the design failures,
*                            "The two chiplets on their own supplies")
*   micro-bump               0.03 ohm and 15 pH each (stated, as above); the group's supply bumps (floorplan's
*                            SUPPLY_BUMPS): vddd 3, vddc 2, vss 3 in parallel: 0.01 / 0.015 / 0.01 ohm, 5 / 7.5 / 5 pH
*   decoupling               58.438 pF on vddd and 58.438 pF on vddc, each times cap_scale (the corners' +-15 %),
*                            behind 0.01751 ohm: 14772 cells of the kit's DECAPx10_ASAP7_75t_R each (3.956 fF and
*                            258.6 ohm in series, AC at tt), half each of the die's decoupling area for the group
*                            (10530 um^2, 90 % of it filled with cells: the bump field less its bumps' keep-outs and
*                            the strip between the leaves and the (de)serialiser's flops), the floorplan's
*                            DECAP_AREA_UM2, DECAP_FILL, DECAP_SPLIT and the cell's figures there; the die's grid
*                            between the cells and the loads is not counted
* share_d: the data supply's share of the group's load that the lane carries: 1 where the lane has every data bit's
* blocks on that die (the transmit chiplet: the data bit and the seven other lines' tx_driver copies), 8 where it has
* one of eight (the receive chiplet: one data bit's rx_slice): its package, bumps and decoupling are then the group's
* eighth (R and L times 8, C over 8), so that the bit sees the IR drop and the ripple that eight bits make on the
* whole. The clock path is the group's own (share 1) on both dies; the ground carries the whole.
* vdd_b is the bench's ideal supply (in the ripple lane with a sine in series); what the network dissipates is not
* the slice's energy (the lane meters the slice at its ports, between these on-die nodes and the slice).
* tests/test_supply.py holds these values to the floorplan's figures.
.subckt hs_chiplet_supply vdd_b vss_b vddd vddc vss share_d=1
rpd vdd_b pd1 {0.1*share_d}
lpd pd1 pd2 {100p*share_d}
rbd pd2 pd3 {0.01*share_d}
lbd pd3 vddd {5p*share_d}
resd vddd ed {0.01751*share_d}
cdd ed vss {58.438p*cap_scale/share_d}
rpc vdd_b pc1 0.1
lpc pc1 pc2 100p
rbc pc2 pc3 0.015
lbc pc3 vddc 7.5p
resc vddc ec 0.01751
cdc ec vss {58.438p*cap_scale}
rps vss_b ps1 0.1
lps ps1 ps2 100p
rbs ps2 ps3 0.01
lbs ps3 vss 5p
.ends hs_chiplet_supply
