* rx_vref: the group's forwarded reference on the receive die. The transmit die's group string (tx_rstring, in the
* clock's column) puts its vmid tap on a bump of its own; a shielded interposer trace (the bench's hs_refline) brings
* it to this die's bump rxrpad, and this low pass gives vref to the group's nine receivers (the eight data rx_amp and
* the clock's replica), which decide against it: their bias loops set each amplifier's local rails so that its
* threshold sits at vref, not at half of the receive die's own supply (blocks/rx_amp/README.md, "The forwarded
* reference"). vref feeds gates only: no DC current flows, so vref is the transmitter's vmid at DC.
* Why a low pass of 10 kohm and 1 pF (10 ns): the transmitter's line level follows its supply through the keeper and
* the drivers with a time constant near 10 ns (the model's level_tau_ns); a reference with the same time constant
* follows the transmit supply's ripple as the line's level does, and the 1 pF holds vref against this die's ground
* at the band's fast end (a 4 GHz residue of the neighbours' crosstalk or of the string's taps is cut by 250).
* Resistor and capacitor ideal with the corners' spread (the kit has none).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its
* layer times the kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl):
*   rxrpad  12 um M5 x 0.1716 =  2.059 fF  the reference's near-row bump (beside the clock's) to the low pass
*   vref   160 um M4 x 0.1894 = 30.309 fF  along the group to the nine receivers, under the clock spine
.subckt rx_vref rxrpad vref vss
rf rxrpad vref {10k*res_scale}
cf vref vss {1p*cap_scale}
cwp rxrpad vss {2.059f*cap_scale*wire_scale}
cwv vref vss {30.309f*cap_scale*wire_scale}
.ends rx_vref
