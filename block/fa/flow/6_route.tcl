# Routing

source block/fa/flow/config.tcl
read_db $out/5_fill.odb
set_thread_count $threads

set_routing_layers -signal $signal_layers
global_route -guide_file $out/route.guide
detailed_route -output_drc $out/6_route_drc.rpt -or_seed $seed -verbose 1

# Stop on any violation, open net or antenna fault
set violations [detailed_route_num_drvs]
puts "flow: detailed route violations $violations"
if {$violations != 0} {
    fail "detailed route left $violations violations, listed in $out/6_route_drc.rpt"
}
if {![design_is_routed -verbose]} {
    fail "design_is_routed: some nets are not routed"
}
set antennas [check_antennas]
puts "flow: antenna violations $antennas"
if {$antennas != 0} {
    fail "check_antennas found $antennas nets in violation"
}

write_db $out/6_route.odb
puts "flow: routing written to $out/6_route.odb"
