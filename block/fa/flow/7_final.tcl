# Final views

source block/fa/flow/config.tcl
read_db $out/6_route.odb

write_db $out/7_final.odb
write_def $out/7_final.def
write_verilog $out/7_final.v
puts "flow: final views written to $out/7_final.odb, .def and .v"

# Count the instances of each cell
set block_db [ord::get_db_block]
set units [[$block_db getDataBase] getDbuPerMicron]
array set count {}
set placed 0.0
foreach inst [$block_db getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {![info exists count($name)]} {
        set count($name) 0
    }
    incr count($name)
    if {![string match *fill* $name] && ![string match *tap* $name]} {
        set placed [expr {$placed + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}

# Report the core, the utilisation and the counts
set core [$block_db getCoreArea]
set core_width [expr {double([$core dx]) / $units}]
set core_height [expr {double([$core dy]) / $units}]
set core_area [expr {$core_width * $core_height}]
puts [format "flow: core %.2f um x %.2f um, %.1f um2" $core_width $core_height $core_area]
puts [format "flow: logic cells %.1f um2, utilisation %.1f %%" $placed [expr {100.0 * $placed / $core_area}]]
foreach name [lsort [array names count]] {
    puts "flow: instances $name $count($name)"
}
puts "flow: instances total [llength [$block_db getInsts]]"
