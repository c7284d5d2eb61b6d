# Two-row cell on a VPWR edge

# Deliberate test case for the block flow, kept to fail: the placed block with
# sum_0 moved up one row, so that its bottom edge lies on a VPWR rail. The flow's
# supply check must stop with check_power_grid on VPWR.

source block/fa/flow/config.tcl
read_db $out/4_place.odb

# Move the TH34w2 onto the row above
set inst [[ord::get_db_block] findInst sum_0]
set location [$inst getLocation]
$inst setLocation [lindex $location 0] [expr {[lindex $location 1] + 2380}]
$inst setOrient R0
puts "case: sum_0 moved to [$inst getLocation] [$inst getOrient]"

check_supplies
puts "case: the supply check passed the moved cell"
