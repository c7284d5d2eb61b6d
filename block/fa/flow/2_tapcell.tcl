# Tap cells

source block/fa/flow/config.tcl
read_db $out/1_floorplan.odb

tapcell -distance $tap_distance -tapcell_master $tap_cell

write_db $out/2_tapcell.odb
puts "flow: taps written to $out/2_tapcell.odb"
