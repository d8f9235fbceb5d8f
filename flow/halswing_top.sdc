# halswing_top's constraints for the kit's stock OpenROAD flow on asap7: times in ps, capacitances in fF (the asap7
# Liberty's units). Read by every step of the flow (flow/config.mk's SDC_FILE), read again once the clock tree is
# built (flow/post_cts.tcl), and so in the final timing at the slow and the fast corner.
# The port budgets count from each clock's mean arrival at the block's registers (the sign-off tool's sdc.tcl:
# '-clock CLK' before the tree, '-clock CLK -reference_pin PIN' after it, PIN the register nearest the mean).
source /opt/signoff/sdc.tcl
current_design halswing_top

# The 1 GHz word clock and its 2 GHz companion from the same source: clk2's rising edges fall on both edges of clk
# (the serialisers' and deserialisers' header texts), so the two are timed as one family.
set clk_period  1000
set clk2_period 500
create_clock -name clk  -period $clk_period  -waveform [list 0 [expr {$clk_period / 2}]]  [get_ports clk]
create_clock -name clk2 -period $clk2_period -waveform [list 0 [expr {$clk2_period / 2}]] [get_ports clk2]
# Jitter and the skew between the two clock ports' sources (one source, two wires to the block).
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# The specification's 5 % derate: late paths 5 % slower, early paths 5 % faster, cells and nets, clock and data.
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# Ports. Every input is driven by a kit buffer; every output drives a slice's or the core's input through its
# wire: 5 fF (about 25 um of M4 at the kit's 0.19 fF/um, and the gate).
set inputs_clk  [get_ports {rst tx_word[*] reg_addr[*] reg_wdata[*] reg_we}]
set inputs_ck2  [get_ports {rxd[*]}]
set outputs_clk [get_ports {rx_word[*] dtc[*] drc[*] ctc[*] crc[*] enref_d[*] enref_c[*] reg_rdata[*]}]
set outputs_ck2 [get_ports {txd[*]}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_SL -pin Y [all_inputs]
set_load 5 [all_outputs]

# Port budgets: 20 % of the port's clock period outside at most. At least: a register's clock-to-output, 21 ps,
# counted from the same mean arrival. Every input comes from a register on its clock outside the block, the core's
# (a kit flop) or, for rxd, the receive slice's demultiplexer, and neither output moves sooner after its clock edge:
# DFFHQNx1_ASAP7_75t_SL, the kit's fastest flop, has a clock-to-Q of 22.3 ps falling and 24.8 ps rising at the FF
# Liberty (0.77 V, 25 C) at its least slew (5 ps) and load (0.72 fF), 21.2 ps with the 5 % early derate; rx_demux2's
# ck2 edge to q takes 31.2 ps on average at ff, its fastest corner (its block bench, transistors;
# blocks/rx_demux2/README.md). With none at least, the tree's hold repair of e1f8b55 put 769 of its 1,700 buffers on
# the ports' paths, and with this budget the kept setting's inserts 1,415 in place of 1,920 (the flow's notes,
# "Halving the flow's cost"). The outputs keep no hold budget outside (a minimum output delay of 0).
set in_min 21
set at_clk [at_mean_arrival clk]
set at_ck2 [at_mean_arrival clk2]
set_input_delay  {*}$at_clk -max [expr {0.2 * $clk_period}]  $inputs_clk
set_input_delay  {*}$at_clk -min $in_min $inputs_clk
set_input_delay  {*}$at_ck2 -max [expr {0.2 * $clk2_period}] $inputs_ck2
set_input_delay  {*}$at_ck2 -min $in_min $inputs_ck2
set_output_delay {*}$at_clk -max [expr {0.2 * $clk_period}]  $outputs_clk
set_output_delay {*}$at_clk -min 0 $outputs_clk
set_output_delay {*}$at_ck2 -max [expr {0.2 * $clk2_period}] $outputs_ck2
set_output_delay {*}$at_ck2 -min 0 $outputs_ck2

# ck_mon is the received clock level, asynchronous to clk: it enters the two-flop synchroniser hs_sync2. Its path is
# bounded (half a word clock from the port to the first flop, the tree's latency left out) and has no hold check.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports {ck_mon[*]}]
set_false_path -hold -from [get_ports {ck_mon[*]}]
