# Block settings

set block fa
set out build/block/fa
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set site_lef build/lef/otter_ncl_sites.lef
set cell_lefs [lsort [glob build/lef/otter_ncl__*.lef]]
set netlist block/fa/fa.v

# Floorplan
set utilisation 45
set core_space 2.72
set site otter7t
set double_site otter7t2

# Row cells placed by the flow
set tap_cell otter_ncl__tap_1
set fill_cells {otter_ncl__fill_1}

# Taps every 7 um, because the first tap of a row can sit two distances from its start
set tap_distance 7

# Power straps
set strap_width 1.6
set strap_pitch 12.0
set strap_offset 3.0

# Routing
set signal_layers met1-met5
set threads 2
set seed 42

# Stop on a failed step with a message and a non-zero exit
proc fail {message} {
    puts stderr "flow: FAILED: $message"
    exit 1
}

# Stop unless every cell's supply pins reach the grid
# check_placement and detailed route pass a two-row cell with VPWR at its bottom
# edge, and only this check finds it.
proc check_supplies {} {
    foreach net {VPWR VGND} {
        if {[catch {check_power_grid -net $net} message]} {
            fail "check_power_grid -net $net: $message"
        }
        puts "flow: check_power_grid -net $net passed"
    }
}
