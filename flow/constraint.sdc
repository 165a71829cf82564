# saascan_logic: clk250 from the deserialiser, clk_word divided from it inside
source /opt/signoff/sdc.tcl

set clk250_period 4.0
set derate 0.05
set setup_uncertainty 0.2
set hold_uncertainty 0.05

# deserialiser words change on clk250 falling, give or take its clock-to-Q and branch spread
set word_change [expr {$clk250_period / 2}]
set word_spread 0.5

# register port and the word leave or arrive with this share of a clk_word period
set register_share 0.4
set word_share 0.5
# analog codes settle within this time after clk_word
set code_settle 2.0

set input_driver sky130_fd_sc_hd__buf_2
set clock_driver sky130_fd_sc_hd__clkbuf_8
set output_load 0.01

# clocks
create_clock -name clk250 -period $clk250_period [get_ports clk250]

# A generated clock on the divider's own output stops the tree builder, so the flow
# buffers the divider's clock loads (word_clock_root) and the clock starts there.
# Until that buffer exists, the divider's output carries it.
set word_root [get_pins -quiet word_clock_root*/X]
if {![llength $word_root]} {
    set word_root [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
}
create_generated_clock -name clk_word -source [get_ports clk250] -divide_by 2 $word_root
set clk_word_period [expr {2 * $clk250_period}]

set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold $hold_uncertainty [all_clocks]

set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]

# drivers and loads
set_driving_cell -lib_cell $clock_driver [get_ports clk250]
set_driving_cell -lib_cell $input_driver [all_inputs -no_clocks]
set_load $output_load [all_outputs]

# deserialiser words
set deser_inputs [get_ports {d[*] e[*] m[*]}]
set clk250_edge [at_mean_arrival clk250]
set_input_delay {*}$clk250_edge -max [expr {$word_change + $word_spread}] $deser_inputs
set_input_delay {*}$clk250_edge -min [expr {$word_change - $word_spread}] $deser_inputs

# register port
set word_edge [at_mean_arrival clk_word]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write reg_read}]
set_input_delay {*}$word_edge -max [expr {$register_share * $clk_word_period}] $register_inputs
set_input_delay {*}$word_edge -min 0 $register_inputs
set_output_delay {*}$word_edge -max [expr {$register_share * $clk_word_period}] [get_ports {reg_rdata[*]}]
set_output_delay {*}$word_edge -min 0 [get_ports {reg_rdata[*]}]

# word to the next stage
set word_outputs [get_ports {word[*] word_valid}]
set_output_delay {*}$word_edge -max [expr {$word_share * $clk_word_period}] $word_outputs
set_output_delay {*}$word_edge -min 0 $word_outputs

# analog codes
set code_outputs [get_ports {ctle_long ctle_cal trim_de[*] trim_do[*] trim_ee[*] trim_eo[*] trim_mon[*]
    thr[*] wc[*] sic sqc wm[*] sim sqm}]
set_output_delay {*}$word_edge -max [expr {$clk_word_period - $code_settle}] $code_outputs
set_output_delay {*}$word_edge -min 0 $code_outputs

# The pair register loads only on the clk250 edge where clk_word falls, so the
# next word leaves it a whole clk250 period after the clk_word edge that takes it
set pair_registers [get_cells {gearbox.pair[*]* gearbox.pair_loaded*}]
set_multicycle_path -hold 1 -from $pair_registers -to [get_clocks clk_word]

# rst_n is asserted asynchronously and released through a synchroniser in each
# domain, so it keeps a bound of one clk250 period and no hold check
set_max_delay -ignore_clock_latency $clk250_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
