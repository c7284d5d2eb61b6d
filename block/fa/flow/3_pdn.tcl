# Power grid

source block/fa/flow/config.tcl
read_db $out/2_tapcell.odb

# Connect the supply pins
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Rails on met1, straps on met4 and met5, pins on met5
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_stripe -grid grid -layer met5 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

write_db $out/3_pdn.odb
puts "flow: power grid written to $out/3_pdn.odb"
