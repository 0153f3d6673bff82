# latchshift block: floorplan on our site and tracks, taps, placement, PDN (VDDH/VSS met1 followpins,
# met4 straps for VDDH, VSS and VDDL, VDDL straps tied down to the cells' met2 VDDL track), fill,
# global and detailed routing; writes DEF and the routed database. Run by latchshift.block as
#   openroad -exit -no_init build/block/config.tcl
# (the settings rendered from tech/template.toml by templates/block_config.tcl.j2, which then sources
# this script). Every template number comes from ls(); the numbers below are flow choices only.
if {![info exists ls(top)]} { error "block.tcl: source build/block/config.tcl instead (python -m latchshift.block run)" }

set utilization 35            ;# % of the core the logic and tie cells take before taps and fill
set core_margin 4.8           ;# die edge to core (um): room for the I/O pins
set strap_width 0.96          ;# met4 power straps
set strap_spacing 1.44

proc step {what} { puts "\[block\] $what"; flush stdout }

# the router and placer may use every core of the machine
set_thread_count [exec nproc]

step "read LEF and Verilog"
read_lef $ls(tech_lef)
read_lef $ls(site_lef)
read_lef $ls(lib_lef)
read_verilog $ls(verilog)
link_design $ls(top)

step "floorplan on $ls(site)"
initialize_floorplan -site $ls(site) -utilization $utilization -aspect_ratio 1 -core_space $core_margin
foreach {layer t} $ls(tracks) {
    lassign $t xo xp yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

step "tap cells every $ls(tap_pitch) um"
# tapcell puts a tap every 2 * distance in a row and shifts every other row by distance
tapcell -tapcell_master $ls(tap_cell) -distance [expr {$ls(tap_pitch) / 2.0}]

step "power connections"
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VDDH -pin_pattern {^VPB$} -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$} -ground
global_connect
set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL

step "I/O pins"
place_pins -hor_layers met3 -ver_layers met4

step "global placement"
global_placement -density 0.6 -skip_io
step "detailed placement"
detailed_placement
check_placement

step "PDN"
source [file join [file dirname [info script]] pdn.tcl]

step "filler"
filler_placement $ls(fill_cells)
check_placement

step "global route"
set_routing_layers -signal met1-met4
global_route
step "detailed route"
detailed_route -output_drc $ls(out)/droute_drc.rpt -verbose 1

step "write DEF"
write_def $ls(out)/$ls(top).def
write_db $ls(out)/$ls(top).odb
