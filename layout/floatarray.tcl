# MIM arrays whose two sides both float: columns A B B A of equal units inside a ring of
# dummies, each side's bottom plates on met3 strips of their own. Sourced after draw.tcl;
# draw_floatarray draws one.

# Gaps between the columns: a track in a gap between columns of one side, none where the
# sides meet. A top plate's track thus runs over its own side's bottom plate only.
set floatarray_margin 1.0
set floatarray_track_gap 2.4
set floatarray_side_gap 2.6
set floatarray_middle_gap 3.4
set floatarray_row_gap 2.0

# a dummy's top plate contacted at one edge and dropped to its own met3 beside it
proc float_dummy {x y unit side} {
    if {$side eq "left"} {
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.0}] [expr {$y + $unit - 0.2}]
        rect m4 [expr {$x - 0.85}] [expr {$y + 0.1}] [expr {$x + 1.1}] [expr {$y + $unit - 0.1}]
        rect via3 [expr {$x - 0.75}] [expr {$y + 0.3}] [expr {$x - 0.35}] [expr {$y + $unit - 0.3}]
    } else {
        set right [expr {$x + $unit}]
        rect mimcc [expr {$right - 1.0}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$y + $unit - 0.2}]
        rect m4 [expr {$right - 1.1}] [expr {$y + 0.1}] [expr {$right + 0.85}] [expr {$y + $unit - 0.1}]
        rect via3 [expr {$right + 0.35}] [expr {$y + 0.3}] [expr {$right + 0.75}] [expr {$y + $unit - 0.3}]
    }
}

# an active unit's top plate contacted at the edge toward its column's track
proc float_unit {x y unit side} {
    if {$side eq "left"} {
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.0}] [expr {$y + $unit - 0.2}]
        rect m4 [expr {$x - 1.3}] [expr {$y + 0.1}] [expr {$x + 1.1}] [expr {$y + $unit - 0.1}]
    } else {
        set right [expr {$x + $unit}]
        rect mimcc [expr {$right - 1.0}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$y + $unit - 0.2}]
        rect m4 [expr {$right - 1.1}] [expr {$y + 0.1}] [expr {$right + 1.3}] [expr {$y + $unit - 0.1}]
    }
}

# Pins on the bottom edge: ta and tb the A and B top plates, tc A's second track; bl and br
# the A strips' bottom plates, each with a side column of dummies, bm the B strip's.
proc draw_floatarray {name unit rows} {
    global floatarray_margin floatarray_track_gap floatarray_side_gap floatarray_middle_gap floatarray_row_gap
    load $name

    set x(0) $floatarray_margin
    set j 1
    foreach gap [list $floatarray_track_gap $floatarray_side_gap $floatarray_middle_gap \
            $floatarray_side_gap $floatarray_track_gap] {
        set x($j) [on_grid [expr {$x([expr {$j - 1}]) + $unit + $gap}]]
        incr j
    }
    set top [expr {$rows + 1}]
    for {set i 0} {$i <= $top} {incr i} {
        set y($i) [on_grid [expr {2.0 + $i * ($unit + $floatarray_row_gap)}]]
    }
    set height [on_grid [expr {$y($top) + $unit + 1.0}]]
    set width [on_grid [expr {$x(5) + $unit + $floatarray_margin}]]

    # bottom plates: A left (dummy column and column 1), B (columns 2 and 3), A right
    foreach {first last} {0 1 2 3 4 5} {
        rect m3 [expr {$x($first) - $floatarray_margin}] 1.0 [expr {$x($last) + $unit + $floatarray_margin}] $height
    }

    # Each column contacts its units toward its track and its dummies away from any track:
    # column 1's track is on its left, 2's and 3's share the middle gap, 4's is on its right.
    set unit_side {0 left 1 left 2 right 3 left 4 right 5 right}
    set dummy_side {0 left 1 right 2 left 3 right 4 left 5 right}
    for {set j 0} {$j <= 5} {incr j} {
        for {set i 0} {$i <= $top} {incr i} {
            rect mimcap $x($j) $y($i) [expr {$x($j) + $unit}] [expr {$y($i) + $unit}]
            if {$j == 0 || $j == 5 || $i == 0 || $i == $top} {
                float_dummy $x($j) $y($i) $unit [dict get $dummy_side $j]
            } else {
                float_unit $x($j) $y($i) $unit [dict get $unit_side $j]
            }
        }
    }

    # Top-plate tracks down the gaps, past the bottom dummies, to the pins. B's one track is
    # 2.4 um wide, which couples it to its bottom plate as much as A's two of 0.8 um.
    set track_top [expr {$y($rows) + $unit - 0.1}]
    foreach {pin left width} [list ta [expr {$x(1) - 1.3}] 0.8 tb [expr {$x(2) + $unit + 0.5}] 2.4 \
            tc [expr {$x(4) + $unit + 0.5}] 0.8] {
        rect m4 $left 0 [expr {$left + $width}] $track_top
        pin $pin m4 $left 0 [expr {$left + $width}] 1.0
    }

    # bottom-plate drops under the bottom dummies, at columns without a track
    foreach {pin column} {bl 0 bm 2 br 5} {
        set center [expr {$x($column) + $unit / 2.0}]
        rect via3 [expr {$center - 0.6}] 1.15 [expr {$center + 0.6}] 1.55
        rect m4 [expr {$center - 0.7}] 0 [expr {$center + 0.7}] 1.65
        pin $pin m4 [expr {$center - 0.7}] 0 [expr {$center + 0.7}] 1.0
    }

    puts "$name: unit $unit um, $rows x 4 active, W $width H $height"
}
