# MIM arrays whose two sides both float: columns A B B A of equal units inside a ring of
# dummies, each column's bottom plate on its own met3 strip. Sourced after draw.tcl;
# draw_floatarray draws one.

# Each column's met3 strip reaches past its units by these margins; the right one carries
# the column's top-plate track, so the track runs over its own bottom plate.
set floatarray_left 1.0
set floatarray_right 1.6
set floatarray_space 0.6
set floatarray_row_gap 2.0

# a dummy's top plate contacted at its left edge and dropped to its own met3
proc float_dummy {x y unit} {
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.0}] [expr {$y + $unit - 0.2}]
    rect m4 [expr {$x - 0.85}] [expr {$y + 0.1}] [expr {$x + 1.1}] [expr {$y + $unit - 0.1}]
    rect via3 [expr {$x - 0.75}] [expr {$y + 0.3}] [expr {$x - 0.35}] [expr {$y + $unit - 0.3}]
}

# an active unit's top plate contacted at its right edge, out to the column's track
proc float_unit {x y unit} {
    rect mimcc [expr {$x + $unit - 1.0}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
    rect m4 [expr {$x + $unit - 1.1}] [expr {$y + 0.1}] [expr {$x + $unit + 1.3}] [expr {$y + $unit - 0.1}]
}

# Pins on the bottom edge: t1 to t4 the columns' top plates (A is t1 and t4), bl and br the
# A strips' bottom plates with a side column of dummies each, bm the B strip's.
proc draw_floatarray {name unit rows} {
    global floatarray_left floatarray_right floatarray_space floatarray_row_gap
    load $name

    set pitch [expr {$unit + $floatarray_right + $floatarray_space + $floatarray_left}]
    set ypitch [expr {$unit + $floatarray_row_gap}]
    for {set j 0} {$j <= 5} {incr j} {
        set x($j) [on_grid [expr {$floatarray_left + $j * $pitch}]]
    }
    set top [expr {$rows + 1}]
    for {set i 0} {$i <= $top} {incr i} {
        set y($i) [on_grid [expr {2.0 + $i * $ypitch}]]
    }
    set height [on_grid [expr {$y($top) + $unit + 1.0}]]
    set width [on_grid [expr {$x(5) + $unit + $floatarray_right}]]

    # bottom plates: A left (dummy column and column 1), B (columns 2 and 3), A right
    foreach {first last} {0 1 2 3 4 5} {
        rect m3 [expr {$x($first) - $floatarray_left}] 1.0 [expr {$x($last) + $unit + $floatarray_right}] $height
    }

    # units, dummies shorted to their strip
    for {set j 0} {$j <= 5} {incr j} {
        for {set i 0} {$i <= $top} {incr i} {
            rect mimcap $x($j) $y($i) [expr {$x($j) + $unit}] [expr {$y($i) + $unit}]
            if {$j == 0 || $j == 5 || $i == 0 || $i == $top} {
                float_dummy $x($j) $y($i) $unit
            } else {
                float_unit $x($j) $y($i) $unit
            }
        }
    }

    # top-plate tracks down the right gaps, past the bottom dummies, to the pins
    for {set j 1} {$j <= 4} {incr j} {
        set left [expr {$x($j) + $unit + 0.5}]
        set right [expr {$x($j) + $unit + 1.3}]
        rect m4 $left 0 $right [expr {$y($rows) + $unit - 0.1}]
        pin t$j m4 $left 0 $right 1.0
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
