# Placement

source block/fa/flow/config.tcl
read_db $out/3_pdn.odb

global_placement -skip_io
detailed_placement
if {[catch {check_placement -verbose} message]} {
    fail "check_placement: $message"
}

check_supplies

write_db $out/4_place.odb
puts "flow: placement written to $out/4_place.odb"
