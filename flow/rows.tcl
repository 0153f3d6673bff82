# VDDL rows of a latchshift block (sourced by the flow, templates/flow.tcl.j2): clustered voltage scaling
# in the layout. A cell carries the VDDL met2 track exactly when it is a VDDL cell (its LEF has PIN VDDL: it
# draws from VDDL, or it is a transmission-gate cell of the VDDL logic and routing); those cells are fenced
# into a band of whole rows, the VDDL rows, and only those rows carry the met2 VDDL rail (flow/pdn.tcl) and
# the tap / fill variants with the track. Every other cell (VDDH logic, ties, the configuration latch, which
# draw nothing from VDDL) is placed outside the band, where met2 is free for the router.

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

# Fence the VDDL cells into VDDL rows (band: bottom, middle or top of the core, or interleaved): k of the n rows, k chosen
# so that the fuller of the two regions is as empty as it can be (their cell areas over their row counts);
# ls(vddl_rows) names those rows (empty when no cell draws from VDDL: then the block has no VDDL net at all).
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
    set ha [expr {$ta - $va}]       ;# the VDDH cells' area
    set rows [rows_by_y]
    set n [llength $rows]
    if {$va >= $ta} {
        set k $n          ;# every cell is a VDDL cell: every row is a VDDL row
    } else {
        if {$n < 2} { error "rows.tcl: the core has $n row; VDDL and VDDH rows need two at least" }
        # each region two rows at least where the core has four (global placement diverged on a one-row
        # region of four inverters: GPL-0305, measured on tests/cases/route_access.v)
        set m [expr {$n >= 4 ? 2 : 1}]
        set k $m
        set best inf
        for {set j $m} {$j <= $n - $m} {incr j} {
            set worst [expr {max($va / $j, $ha / ($n - $j))}]
            if {$worst < $best} { set best $worst; set k $j }
        }
    }
    # the VDDL rows' indices, bottom to top: one band (bottom, top or middle of the core), or interleaved with
    # the VDDH rows (nets from VDDH cells to VDDL cells then cross a row boundary near them instead of one
    # boundary of the core, whose VDDL rails leave met4 the only layer that crosses the band)
    switch -- $band {
        bottom { set idx [range_of 0 $k] }
        top    { set idx [range_of [expr {$n - $k}] $k] }
        middle { set idx [range_of [expr {($n - $k) / 2}] $k] }
        interleaved {
            # rows in pairs that share a VDDH rail (a row of orientation R0 and the flipped one above it):
            # a VDDL row's met2 rail lies next to its VDDH rail, so a VDDL pair carries both of its rails
            # about that shared rail, and the VSS rails (where met2 crosses freely) border every pair.
            # k / 2 VDDL pairs (k even, the balance above taken over pairs), the VDDH pairs spread evenly
            # among them: a VDDH row's met2 then reaches the VDDL row beside it without crossing a VDDL rail.
            if {$n % 2 || [[lindex $rows 0] getOrient] ne "R0"} {
                error "rows.tcl: interleaved VDDL rows need an even number of rows, the first one R0 (got $n)"
            }
            set p [expr {$n / 2}]
            set kp 1
            set best inf
            for {set j 1} {$j < $p} {incr j} {
                set worst [expr {max($va / (2 * $j), $ha / ($n - 2 * $j))}]
                if {$worst < $best} { set best $worst; set kp $j }
            }
            if {$va >= $ta} { set kp $p }
            set k [expr {2 * $kp}]
            set h [expr {$p - $kp}]
            set hp {}
            for {set i 0} {$i < $h} {incr i} { lappend hp [expr {int(floor(($i + 0.5) * $p / double($h)))}] }
            set idx {}
            for {set i 0} {$i < $p} {incr i} {
                if {$i ni $hp} { lappend idx [expr {2 * $i}] [expr {2 * $i + 1}] }
            }
        }
        default { error "rows.tcl: VDDL band '$band' is not bottom, middle, top or interleaved" }
    }
    # the fence: one box per run of adjacent VDDL rows
    set region [odb::dbRegion_create $block VDDL]
    set ls(vddl_band_y) {}
    set start [lindex $idx 0]
    set prev $start
    foreach i [concat [lrange $idx 1 end] [list -1]] {
        if {$i == $prev + 1} { set prev $i; continue }
        set lo [[lindex $rows $start] getBBox]
        set hi [[lindex $rows $prev] getBBox]
        odb::dbBox_create $region [$lo xMin] [$lo yMin] [$hi xMax] [$hi yMax]
        lappend ls(vddl_band_y) [list [$lo yMin] [$hi yMax]]
        set start $i
        set prev $i
    }
    foreach i $idx { lappend ls(vddl_rows) [[lindex $rows $i] getName] }
    set group [odb::dbGroup_create $region VDDL]
    foreach inst $vcells { $group addInst $inst }
    puts "\[flow\] VDDL rows: $k of $n ($band), [llength $vcells] cells ([format %.0f [expr {100 * $va / $ta}]] % of the cell area)"
}

# the integers first .. first + count - 1
proc range_of {first count} {
    set out {}
    for {set i $first} {$i < $first + $count} {incr i} { lappend out $i }
    return $out
}

# is the instance in a VDDL row?
proc in_vddl_row {inst} {
    global ls
    if {![llength $ls(vddl_rows)]} { return 0 }
    set y [[$inst getBBox] yMin]
    foreach b $ls(vddl_band_y) {
        lassign $b y0 y1
        if {$y >= $y0 && $y < $y1} { return 1 }
    }
    return 0
}

# map: {master master_with_track ...}: every instance of a master in a VDDL row is replaced, in place, by its
# variant with the VDDL track (taps, fillers), so that the row's track is continuous from cell to cell (the
# variant has one pin more, VDDL, so odb's swapMaster refuses it: a new instance of the same name and place)
proc row_variants {map} {
    set db [ord::get_db]
    set block [ord::get_db_block]
    set n 0
    foreach inst [$block getInsts] {
        set name [[$inst getMaster] getName]
        if {![dict exists $map $name] || ![in_vddl_row $inst]} { continue }
        set m [$db findMaster [dict get $map $name]]
        if {$m eq "NULL"} { error "rows.tcl: no master [dict get $map $name]" }
        set iname [$inst getName]
        set loc [$inst getLocation]
        set orient [$inst getOrient]
        set status [$inst getPlacementStatus]
        odb::dbInst_destroy $inst
        set new [odb::dbInst_create $block $m $iname]
        $new setOrient $orient
        $new setLocation {*}$loc
        $new setPlacementStatus $status
        incr n
    }
    global_connect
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
