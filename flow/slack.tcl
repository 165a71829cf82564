# Worst slack at one corner, on the routed layout with its extracted parasitics
read_liberty $env(SLACK_LIBERTY)
read_db $env(SLACK_ODB)
if {$env(SLACK_SPEF) ne ""} { read_spef $env(SLACK_SPEF) }

set ::clock_tree_built 1
source $env(SAASCAN_SDC)

# set_load after the parasitics is timed wrongly until they are read again
if {$env(SLACK_SPEF) ne ""} { read_spef $env(SLACK_SPEF) }
write_sdc -no_timestamp $env(SLACK_SDC)

puts "corner $env(SLACK_CORNER)"
foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1]
    if {![llength $paths]} { error "no $check paths" }
    foreach path $paths {
        set endpoint [get_full_name [get_property $path endpoint]]
        puts [format "slack %s %s %.4f" $check $endpoint [get_property $path slack]]
    }
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -violators
