# Fillers

source block/fa/flow/config.tcl
read_db $out/4_place.odb

filler_placement $fill_cells
if {[catch {check_placement -verbose} message]} {
    fail "check_placement: $message"
}

write_db $out/5_fill.odb
puts "flow: fillers written to $out/5_fill.odb"
