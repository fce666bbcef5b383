# Blams logic: clocks, port budgets, and the crossings between rck100 and clk100.
# Core-side budgets count from the tree's mean arrival (the core's tree is balanced
# with this one); the analog blocks' budgets count from the clock at the port, since
# those blocks make the clocks and clock their registers ahead of this block's tree.
# mean_clock_arrival comes from the sign-off's helper (OpenROAD and OpenSTA alike).
source /opt/signoff/sdc.tcl

# clk100 and clk200 leave the transmit divider (ser8to2) rising together; clk100's
# own divider stage lags by about 0.1 ns, inside the set-up uncertainty
create_clock -name clk200 -period 5 [get_ports clk200]
create_clock -name clk100 -period 10 [get_ports clk100]
# recovered word clock from the receive divider (rxclk): any phase against clk100
create_clock -name rck100 -period 10 [get_ports rck100]
# divider jitter, and the interpolator's code steps on rck100
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# neighbours' gates and wires
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- core side, clk100: the core's registers see clk100 at this tree's mean arrival
# (slow corner for the set-up budgets, fast for hold; 0 before the tree)
set core_in  [get_ports {idle tx_word[*] reg_addr[*] reg_wdata[*] reg_we}]
set core_out [get_ports {rx_word[*] rx_valid reg_rdata[*] done cal_fail lock_fail align_fail prbs_fail}]
set late  [mean_clock_arrival clk100 slow]
set early [mean_clock_arrival clk100 fast]
# the core's clock-to-Q and decode; reg_rdata is read from reg_addr in the same
# cycle, so 3 + 3 ns leave 3.8 ns for the read mux
set_input_delay  -clock clk100 -max [expr {$late + 3.0}] $core_in
# a core register straight at the port (fast clock-to-Q)
set_input_delay  -clock clk100 -min [expr {$early + 0.1}] $core_in
# the core's input logic and set-up; its hold taken as 0
set_output_delay -clock clk100 -max [expr {3.0 - $late}] $core_out
set_output_delay -clock clk100 -min [expr {0.0 - $early}] $core_out

# ---- analog side
# des1to8's word changes just after rck100 falls (its last latch and output gate)
set_input_delay -clock rck100 -clock_fall -max 1.0 [get_ports {rx_data[*] rx_edge[*]}]
set_input_delay -clock rck100 -clock_fall -min 0.0 [get_ports {rx_data[*] rx_edge[*]}]
# ser8to2 takes the byte at clk200 falling at its pin, 2.5 ns after the launching
# edge; its latch wants about 0.2 ns of set-up and of hold
set_output_delay -clock clk200 -clock_fall -max 0.2 [get_ports {txd[*]}]
set_output_delay -clock clk200 -clock_fall -min -0.2 [get_ports {txd[*]}]
# interpolator codes, trims and enables are levels (no register takes them): settled
# within 3 ns of clk100, a code step lands early in its word
set levels [get_ports {pd_sgn_i pd_sgn_q pd_th[*] pe_sgn_i pe_sgn_q pe_th[*] trim_*
                       en_term en_clk en_samp cal rst_rx oe}]
set_output_delay -clock clk100 -max 7.0 $levels
set_output_delay -clock clk100 -min 0.0 $levels
# burst request to the DRAM's command path, a level launched at rck100, same budget
set_output_delay -clock rck100 -max 7.0 [get_ports dram_train]
set_output_delay -clock rck100 -min 0.0 [get_ports dram_train]

# ---- asynchronous reset: released through the reset synchronisers; bound to the
# fastest period, no removal check (the input delay only names a clock for it)
set_input_delay 0 -clock clk100 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- crossings between rck100 and clk100.  rck100 -> clk100 is the FIFO alone: its
# Gray write pointer and overflow flag into two-flop synchronisers, and its storage,
# which the reader takes at least two of its cycles after the synchronised pointer says
# it was written.  clk100 -> rck100: the Gray read pointer, the burst request and rst_rx
# releasing the rck100 reset synchroniser.  Each bounded by one period from the
# launching register, no clock latencies, no hold check (a first stage may take either
# value; the storage is stable when read); nothing else is cut.
set_max_delay 10 -ignore_clock_latency -from [get_clocks rck100] -to [get_clocks clk100]
set_false_path -hold -from [get_clocks rck100] -to [get_clocks clk100]
set to_rck100 [get_pins {u_fifo.u_rgray_sync.meta*/D u_burst.u_req_sync.meta*/D u_rstrck.*/RESET_B}]
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk100] -to $to_rck100
set_false_path -hold -from [get_clocks clk100] -to $to_rck100
