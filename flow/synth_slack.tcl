# Setup slack of each block at the slow corner on the synthesised netlist, for design
# work between flow runs: high fanout buffered, no wires and no clock tree, so it reads
# 1 to 3 ns kinder than the routed logic. The routed figures come from scripts/flow.py.
set platform $env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_verilog $env(SYNTH_NETLIST)
link_design saascan_logic
source $env(SAASCAN_SDC)
repair_design

# worst slack of each block's register inputs, and of each output port; recovery from
# the unbuffered reset is left to the flow
set worst {}
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -slack_max 1e9] {
    set endpoint [get_full_name [get_property $path endpoint]]
    if {[string match *RESET_B $endpoint] || [string match *SET_B $endpoint]} continue
    if {![regexp {^([a-z_0-9]+)\.} $endpoint -> block]} {
        set block [expr {[string match */* $endpoint] ? "output registers" : "port [regsub {\[.*} $endpoint {}]"}]
    }
    set slack [get_property $path slack]
    if {![dict exists $worst $block] || $slack < [dict get $worst $block]} { dict set worst $block $slack }
}
if {![dict size $worst]} { error "no setup paths" }
foreach {block slack} [lsort -stride 2 -index 1 -real $worst] { puts [format "%-24s %8.3f ns" $block $slack] }
if {[info exists env(SHOW)]} {
    foreach block $env(SHOW) {
        report_checks -path_delay max -to [get_pins -hierarchical "${block}.*/D"] -digits 2 -fields fanout
    }
}
