# Buffer the divider's clock loads so that clk_word can start on a gate after the register
set divider_net [get_nets clk_word]
set clock_loads {}
foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
    if {[get_property $pin lib_pin_name] in {CLK CLK_N}} {
        lappend clock_loads $pin
    }
}
if {![llength $clock_loads]} { error "no clock loads on clk_word" }
puts "word_clock_root: [llength $clock_loads] clock loads"

# A clkbuf here would make the tree builder skip the net as already buffered.
# insert_buffer adds a number to the names it is given.
insert_buffer -net $divider_net -load_pins $clock_loads -buffer_cell sky130_fd_sc_hd__buf_4 \
    -buffer_name word_clock_root -net_name clk_word_root

delete_generated_clock [get_clocks clk_word]
source $::env(SAASCAN_SDC)
