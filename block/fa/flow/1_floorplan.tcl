# Floorplan

source block/fa/flow/config.tcl

# Read the technology, the sites and the cells
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog $netlist
link_design $block

# Make the rows; the two-row site only where VGND is the bottom rail
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space $core_space \
    -site $site -additional_sites $double_site
make_tracks

# Place the pins
place_pins -hor_layers met3 -ver_layers met2

write_db $out/1_floorplan.odb
puts "flow: floorplan written to $out/1_floorplan.odb"
