# VDDL rows of a latchshift block (sourced by the flow, templates/flow.tcl.j2): clustered voltage scaling
# in the layout. A cell carries the VDDL met2 track exactly when it draws from VDDL (its LEF has PIN VDDL);
# those cells are fenced into a band of whole rows, the VDDL rows, and only those rows carry the met2 VDDL
# rail (flow/pdn.tcl) and the tap / fill variants with the track. Every other cell (VDDH logic, the
# configuration latch, the transmission-gate cells, which draw nothing from VDDL) is placed outside the band,
# where met2 is free for the router.

# the instances whose master has a VDDL pin
proc vddl_cells {} {
    set out {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] findMTerm VDDL] ne "NULL"} { lappend out $inst }
    }
    return $out
}

# the block's rows, bottom to top
proc rows_by_y {} {
    return [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
                [[ord::get_db_block] getRows]]
}

# Fence the VDDL cells into a band of rows (band: bottom, middle or top of the core) whose share of the
# rows is their share of the cells' area (rounded up to a whole row); ls(vddl_rows) names those rows (empty
# when no cell draws from VDDL: then the block has no VDDL net at all).
proc vddl_region {band} {
    global ls
    set block [ord::get_db_block]
    set ls(vddl_rows) {}
    set vcells [vddl_cells]
    if {![llength $vcells]} {
        puts "\[flow\] no cell draws from VDDL: no VDDL rows"
        return
    }
    set va 0.0
    set ta 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set a [expr {double([$m getWidth]) * [$m getHeight]}]
        set ta [expr {$ta + $a}]
        if {[$m findMTerm VDDL] ne "NULL"} { set va [expr {$va + $a}] }
    }
    set rows [rows_by_y]
    set n [llength $rows]
    set k [expr {min($n, max(1, int(ceil($n * $va / $ta - 1e-9))))}]
    switch -- $band {
        bottom { set first 0 }
        top    { set first [expr {$n - $k}] }
        middle { set first [expr {($n - $k) / 2}] }
        default { error "rows.tcl: VDDL band '$band' is not bottom, middle or top" }
    }
    if {$k == $n} { error "rows.tcl: the VDDL cells need all $n rows; no row is left for the other cells" }
    set lo [[lindex $rows $first] getBBox]
    set hi [[lindex $rows [expr {$first + $k - 1}]] getBBox]
    for {set i $first} {$i < $first + $k} {incr i} { lappend ls(vddl_rows) [[lindex $rows $i] getName] }
    set region [odb::dbRegion_create $block VDDL]
    odb::dbBox_create $region [$lo xMin] [$lo yMin] [$hi xMax] [$hi yMax]
    set group [odb::dbGroup_create $region VDDL]
    foreach inst $vcells { $group addInst $inst }
    set ls(vddl_band_y) [list [$lo yMin] [$hi yMax]]
    puts "\[flow\] VDDL rows: $k of $n ($band), [llength $vcells] cells ([format %.0f [expr {100 * $va / $ta}]] % of the cell area)"
}

# is the instance in a VDDL row?
proc in_vddl_row {inst} {
    global ls
    if {![llength $ls(vddl_rows)]} { return 0 }
    lassign $ls(vddl_band_y) y0 y1
    set y [[$inst getBBox] yMin]
    return [expr {$y >= $y0 && $y < $y1}]
}

# map: {master master_with_track ...}: every instance of a master in a VDDL row becomes its variant with the
# VDDL track (taps, fillers), so that the row's track is continuous from cell to cell
proc row_variants {map} {
    set db [ord::get_db]
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        set name [[$inst getMaster] getName]
        if {![dict exists $map $name] || ![in_vddl_row $inst]} { continue }
        set m [$db findMaster [dict get $map $name]]
        if {$m eq "NULL"} { error "rows.tcl: no master [dict get $map $name]" }
        $inst swapMaster $m
        incr n
    }
    puts "\[flow\] $n tap / fill instances in VDDL rows take the VDDL track variant"
}

# after placement: every cell with the VDDL track lies in a VDDL row, and no other logic cell does
proc vddl_check {} {
    set bad {}
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        set track [expr {[$m findMTerm VDDL] ne "NULL"}]
        if {$track != [in_vddl_row $inst] && [$m getType] ni {CORE_WELLTAP CORE_SPACER}} {
            lappend bad "[$inst getName] ([$m getName])"
        }
    }
    if {[llength $bad]} { error "rows.tcl: cells placed in the wrong row kind: [lrange $bad 0 9]" }
}
