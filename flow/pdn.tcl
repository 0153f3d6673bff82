# PDN of the latchshift block, sourced by the flow (templates/flow.tcl.j2; ls() holds the template
# settings, flow/rows.tcl the VDDL rows).
#
# VDDH / VSS: pdngen followpins on met1 over the cells' rails. VDDL: pdngen's followpins sit on the
# row edges only (its rows carry one power and one ground rail), so it cannot place a followpin at
# the template's VDDL height inside the row. vddl_rails therefore adds the met2 VDDL rail of every
# VDDL row (and of no other row) to the VDDL special net (exactly over the abutting met2 VDDL track of
# the row's cells, taps and fillers, at the template's y and width, mirrored in flipped rows) before
# pdngen runs; pdngen then drops its met4 VDDL straps onto those rails with met2-met3-met4 via stacks
# (add_pdn_connect met2 met4), as it does for the met1 followpins of VDDH and VSS. A block without
# VDDL cells has no VDDL net: no rail, no strap.

proc vddl_rails {} {
    global ls
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set net [$block findNet VDDL]
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    set layer [[ord::get_db_tech] findLayer met2]
    set hw [expr {round($ls(vddl_width) * $dbu / 2.0)}]
    set dy [expr {round($ls(vddl_y) * $dbu)}]
    set n 0
    set die [$block getDieArea]
    foreach row [$block getRows] {
        if {[$row getName] ni $ls(vddl_rows)} { continue }
        set box [$row getBBox]
        set y0 [$box yMin]
        set h [expr {[$box yMax] - $y0}]
        if {[expr {round($ls(row_height) * $dbu)}] != $h} { error "row [$row getName] is not one template row high" }
        # a flipped row (MX, DEF FS) carries the cells upside down: the track is dy below its top
        if {[$row getOrient] eq "MX"} { set yc [expr {$y0 + $h - $dy}] } else { set yc [expr {$y0 + $dy}] }
        # a tile's rails run on to the die edges (abutted tiles join them)
        if {[info exists ls(boundary_pdn)] && $ls(boundary_pdn)} {
            set x0 [$die xMin]; set x1 [$die xMax]
        } else {
            set x0 [$box xMin]; set x1 [$box xMax]
        }
        odb::dbSBox_create $wire $layer $x0 [expr {$yc - $hw}] $x1 [expr {$yc + $hw}] FOLLOWPIN
        incr n
    }
    puts "\[flow\] VDDL met2 rails on $n rows"
}

# a block pin for each supply on its first met4 strap, so the GDS carries the supply labels (straps run
# to the die edge already have their pins from pdngen)
proc supply_pins {nets} {
    set block [ord::get_db_block]
    set layer [[ord::get_db_tech] findLayer met4]
    foreach name $nets {
        if {[$block findBTerm $name] ne "NULL"} { continue }
        set net [$block findNet $name]
        set found 0
        foreach w [$net getSWires] {
            foreach b [$w getWires] {
                if {$found || [$b isVia] || [$b getTechLayer] ne $layer} { continue }
                set bterm [odb::dbBTerm_create $net $name]
                $bterm setIoType INOUT
                $bterm setSigType [$net getSigType]
                set pin [odb::dbBPin_create $bterm]
                set x0 [$b xMin]; set x1 [$b xMax]; set y1 [$b yMax]
                odb::dbBox_create $pin $layer $x0 [expr {$y1 - ($x1 - $x0)}] $x1 $y1
                $pin setPlacementStatus FIRM
                set found 1
            }
        }
        if {!$found} { error "supply $name has no met4 strap" }
    }
}

# A tile that abuts its neighbours (latchshift.tile, ls(boundary_pdn) set): the met1 followpins and the
# met2 VDDL rails run to the die's west and east edges, the met4 straps to its south and north edges, so
# that abutted tiles join their supplies rail to rail and strap to strap.
if {![info exists ls(boundary_pdn)]} { set ls(boundary_pdn) 0 }
set to_edge [expr {$ls(boundary_pdn) ? "-extend_to_boundary" : ""}]
set supplies [expr {$ls(has_vddl) ? {VDDH VSS VDDL} : {VDDH VSS}}]
if {$ls(has_vddl)} { vddl_rails }
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width $ls(rail_width) -followpins {*}$to_edge
add_pdn_stripe -grid core -layer met4 -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset [expr {$ls(tap_pitch) / 4.0}] -nets $supplies {*}$to_edge
add_pdn_connect -grid core -layers {met1 met4}
if {$ls(has_vddl)} { add_pdn_connect -grid core -layers {met2 met4} }
pdngen
supply_pins $supplies
