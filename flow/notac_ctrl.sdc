# notac_ctrl: constraints of the NOTAC logic (one 8 MHz clock, DVDD 1.08 to 1.32 V). Read by the
# flow at every stage and by flow/sta.tcl on the routed design. Units: ns, pF.
current_design notac_ctrl

# ---- clock: 8 MHz, 16 ticks an excitation period (architecture, section 3) ----
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
# The bench's clock has no jitter figure; 0.1 ns each way is kept for it and the tree's noise.
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- on-chip variation: 5% early and late on cells and nets (specification row flow_derate) ----
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drive and load ----
# Every input, the clock too, is driven as by the kit's weakest buffer (the bench's clock comes
# through a kit buffer, architecture section 4); the slowest edge that the ports will see.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# Each output drives one sg13g2_buf_1 (2.1 fF) and one sg13g2_inv_1 (2.7 fF) on DVDD, the true and
# complement inputs of its level shifter, plus the 20 fF of wire that the channel's bench estimates
# for that wire (the channel's bench rig): 25 fF.
set_load 0.025 [all_outputs]

# ---- inputs ----
# comp: the comparator's decision. It moves only after c_cmp rises: the shifter takes at most
# 20 ns (row lsh_delay, kit cells on DVDD into 100 fF) and the comparator decides within 20 ns
# of its clock (row comp_decide). The logic reads comp four ticks after c_cmp rises; it is held
# here to 40 ns into the tick, as if it came in the tick it is read in. Earliest: at the edge.
set_input_delay -max 40.0 -clock clk [get_ports comp]
set_input_delay -min 0.0 -clock clk [get_ports comp]
# nsel, trim_force, trim_in: settings from outside the channel, registered at tick 2 of each
# conversion reset only. The specification gives them no timing: they may change up to half a
# tick after a clock edge, and not before it.
set static_in [get_ports {nsel[*] trim_force trim_in[*]}]
set_input_delay -max [expr {$clk_period / 2.0}] -clock clk $static_in
set_input_delay -min 0.0 -clock clk $static_in
# rst_n and cal_req: asynchronous to clk. rst_n clears the two-stage reset synchroniser (rst_sync)
# and its release passes both stages; cal_req enters the two-stage synchroniser cal_sync. Their
# wires to the first stage keep a bound of a tenth of a tick, with no hold check (an asynchronous
# input has no hold relation to clk).
set async_in [get_ports {rst_n cal_req}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay 12.5 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# ---- outputs ----
# The ten controls and the trim code each go through a level shifter (at most 20 ns, row
# lsh_delay) to a switch, and must switch within their tick: any two switch edges are at least
# one tick apart (architecture, section 3), so 20 ns of each tick is the shifter's.
set ctrl_out [get_ports {c_xrst c_az c_cff c_cfr c_shs c_shb c_shh c_cmp c_half trim[*]}]
set_output_delay -max 20.0 -clock clk $ctrl_out
set_output_delay -min 0.0 -clock clk $ctrl_out
# c_exc drives the exciter behind its shifter: 20 ns (row lsh_delay) and 8 ns for EXP and EXN to
# settle (7.2 to 7.6 ns over the three corners, exc bench: notes on the level shifter, excitation
# block and trim array, "Slow edges in the delay inverters").
set_output_delay -max 28.0 -clock clk [get_ports c_exc]
set_output_delay -min 0.0 -clock clk [get_ports c_exc]
# drdy and cal_busy: status read from outside the channel, with no shifter figure of their own:
# held to the controls' budget.
set status_out [get_ports {drdy cal_busy}]
set_output_delay -max 20.0 -clock clk $status_out
set_output_delay -min 0.0 -clock clk $status_out
