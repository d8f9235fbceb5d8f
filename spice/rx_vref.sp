* rx_vref: the group's forwarded reference on the receive die. The transmit die's group string (tx_rstring, in the
* clock's column) puts its vmid tap on a bump of its own; a shielded interposer trace (the bench's hs_refline) brings
* it to this die's bump rxrpad, and this low pass gives vref to the group's nine receivers (the eight data rx_amp and
* the clock's replica), for them to decide against in place of half of the receive die's own supply. They do not yet:
* rx_amp's port vref carries 0.15 fF and no device, since none of the bias loops that took it was kept (rx_amp's
* notes, "The forwarded reference"). vref feeds gates only: no DC current flows, so vref is the transmitter's vmid at
* DC.
* Why so light a low pass (1 kohm, 0.2 pF): the transmitter's line level follows its supply through the keeper and
* the drivers with a time constant of 2.3 to 2.6 ns (the model's level_tau_ns from the block simulations), and the
* reference should follow the transmit supply's ripple as the line's level does; the string's vmid already sits
* behind its own 1.45 kohm and 1 pF (tx_rstring) and the trace's 0.8 pF, about 2.6 ns, so the receive side adds
* little (about 0.5 ns): it isolates the bump from the nine receivers' gates and holds vref against this die's ground
* at the band's fast end. The trace is shielded, so no neighbour's crosstalk needs filtering. The path's time
* constant as a whole is measured by the model's block simulations (ref_tau_ns, halswing/blocks.py ref_path_lines).
* Resistor and capacitor ideal with the corners' spread (the kit has none).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its
* layer times the kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl):
*   rxrpad  48 um M5 x 0.1716 =  8.236 fF  the reference's bump (the bump field's third row, under the clock's
*                                          column) to the low pass
*   vref   160 um M4 x 0.1894 = 30.309 fF  along the group to the nine receivers, under the clock spine
.subckt rx_vref rxrpad vref vss
rf rxrpad vref {1k*res_scale}
cf vref vss {0.2p*cap_scale}
cwp rxrpad vss {8.236f*cap_scale*wire_scale}
cwv vref vss {30.309f*cap_scale*wire_scale}
.ends rx_vref
