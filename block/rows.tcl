# ==============================================================================
# rows.tcl    Row and orientation checks of the safebody block
# ==============================================================================

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

proc microns {} {
    return [expr {double([[[ord::get_db] getTech] getDbUnitsPerMicron])}]
}

proc rows_bottom_up {} {
    set rows [[ord::get_db_block] getRows]
    if {[llength $rows] == 0} {
        error "rows: the block has no rows"
    }
    return [lsort -command {apply {{a b} {
        expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}
    }}} $rows]
}

# An even number of safebody rows, the bottom one R0 with VSS below, and the
# orientations alternating, so each R0 row starts a pair that holds a
# double-height cell with VSS at both edges.
proc check_rows {} {
    set rows [rows_bottom_up]
    set problems {}
    if {[llength $rows] % 2 != 0} {
        lappend problems "[llength $rows] rows, not an even number"
    }
    set index 0
    foreach row $rows {
        set expected [expr {$index % 2 == 0 ? "R0" : "MX"}]
        if {[$row getOrient] ne $expected} {
            lappend problems "row $index ([$row getName]) is [$row getOrient], not $expected"
        }
        if {[[$row getSite] getName] ne "safebody"} {
            lappend problems "row $index ([$row getName]) has site [[$row getSite] getName]"
        }
        incr index
    }
    if {[llength $problems] > 0} {
        error "rows: [join $problems {; }]"
    }
    puts "rows: [llength $rows] safebody rows, bottom R0, orientations alternating"
}

# ------------------------------------------------------------------------------
# Orientation of placed cells
# ------------------------------------------------------------------------------

# check_placement does not look at rails. A double-height cell must start on
# an R0 row in R0 or MY, and a single-height cell must take its row's
# orientation or its mirror about the vertical axis.
proc check_double_height_rows {} {
    set block  [ord::get_db_block]
    set rows   [rows_bottom_up]
    set height [[lindex $rows 0] getBBox]
    set height [expr {[$height yMax] - [$height yMin]}]
    set orient_of_y [dict create]
    foreach row $rows {
        dict set orient_of_y [[$row getBBox] yMin] [$row getOrient]
    }

    set problems {}
    set double 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set name   [$inst getName]
        if {![$inst isPlaced]} {
            lappend problems "$name is not placed"
            continue
        }
        set y [[$inst getBBox] yMin]
        if {![dict exists $orient_of_y $y]} {
            lappend problems "$name starts at y [expr {$y / [microns]}], on no row"
            continue
        }
        set row_orient [dict get $orient_of_y $y]
        set orient     [$inst getOrient]
        set rows_high  [expr {[$master getHeight] / double($height)}]
        if {$rows_high == 2} {
            incr double
            if {$row_orient ne "R0"} {
                lappend problems "$name ([$master getName]) starts on an $row_orient row"
            } elseif {$orient ni {R0 MY}} {
                lappend problems "$name ([$master getName]) is $orient on an R0 row"
            }
        } elseif {$rows_high == 1} {
            set allowed [expr {$row_orient eq "R0" ? {R0 MY} : {MX R180}}]
            if {$orient ni $allowed} {
                lappend problems "$name ([$master getName]) is $orient on an $row_orient row"
            }
        } else {
            lappend problems "$name ([$master getName]) is $rows_high rows high"
        }
    }
    if {[llength $problems] > 0} {
        error "orientation: [llength $problems] instances misplaced: [join $problems {; }]"
    }
    puts "orientation: $double double-height instances, each R0 or MY on an R0 row"
}

# ------------------------------------------------------------------------------
# Tap distance
# ------------------------------------------------------------------------------

# Every cell's centre lies within the tap distance of a tap in each row that
# it covers, "safebody architecture" section 4.3. signoff's early tap rule
# does not run on a cell library's configuration, so this check stands in.
proc check_tap_distance {{limit 15.0}} {
    set block  [ord::get_db_block]
    set scale  [microns]
    set taps   [dict create]
    set cells  {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
            set box [$inst getBBox]
            dict lappend taps [$box yMin] [expr {([$box xMin] + [$box xMax]) / 2.0 / $scale}]
        } else {
            lappend cells $inst
        }
    }

    set height [[[lindex [rows_bottom_up] 0] getBBox] dy]
    set problems {}
    foreach inst $cells {
        set box    [$inst getBBox]
        set centre [expr {([$box xMin] + [$box xMax]) / 2.0 / $scale}]
        for {set y [$box yMin]} {$y < [$box yMax]} {incr y $height} {
            set nearest ""
            if {[dict exists $taps $y]} {
                foreach x [dict get $taps $y] {
                    set distance [expr {abs($x - $centre)}]
                    if {$nearest eq "" || $distance < $nearest} {
                        set nearest $distance
                    }
                }
            }
            set row [format "the row at y %.2f um" [expr {$y / $scale}]]
            if {$nearest eq ""} {
                lappend problems "[$inst getName] has no tap in $row"
            } elseif {$nearest > $limit} {
                lappend problems [format "%s is %.2f um from the nearest tap in %s" \
                    [$inst getName] $nearest $row]
            }
        }
    }
    if {[llength $problems] > 0} {
        error "taps: [llength $problems] cells beyond $limit um of a tap: [join $problems {; }]"
    }
    puts "taps: [llength $cells] cells, each centre within $limit um of a tap in every row it covers"
}
