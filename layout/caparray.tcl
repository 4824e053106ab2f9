# MIM capacitor arrays of the biquads: two nets in a checkerboard of equal units over a shared
# bottom plate on vss, with a ring of dummies. Sourced after draw.tcl; draw_caparray draws one.

# active block size, rows and columns both even
proc cap_grid {count} {
    set units [expr {2 * $count}]
    for {set rows [expr {int(sqrt($units))}]} {$rows >= 2} {incr rows -1} {
        if {$rows % 2 == 0 && $units % $rows == 0 && ($units / $rows) % 2 == 0} {
            return [list $rows [expr {$units / $rows}]]
        }
    }
    error "cap_grid: no even rows x even columns for $units units"
}


# top plate via strip, kept 0.2 um inside the capm edge
proc cap_contact {x1 y1 x2 y2} {
    rect mimcc $x1 $y1 $x2 $y2
}

proc draw_caparray {name unit count} {
    load $name

    set strip 3.0
    set edge 1.0
    set bottom 3.0
    set trunk 2.0
    set track 1.0
    set clear 0.5
    set split 1.5
    set inset 0.2
    set contact 0.8

    lassign [cap_grid $count] rows cols
    set xpitch [expr {$unit + 1.2}]
    set ypitch [expr {$unit + 2 * ($clear + $track) + $split}]

    # unit origins, one dummy ring included
    for {set j 0} {$j <= $cols + 1} {incr j} {
        set x($j) [on_grid [expr {$strip + $edge + $j * $xpitch}]]
    }
    for {set i 0} {$i <= $rows + 1} {incr i} {
        set y($i) [on_grid [expr {$bottom + $i * $ypitch}]]
    }
    set last [expr {$cols + 1}]
    set top [expr {$rows + 1}]
    set width [on_grid [expr {$x($last) + $unit + $edge + $strip}]]
    set height [on_grid [expr {$y($top) + $unit + $edge}]]

    # shared bottom plate
    rect m3 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]

    # capm units
    for {set j 0} {$j <= $last} {incr j} {
        for {set i 0} {$i <= $top} {incr i} {
            rect mimcap $x($j) $y($i) [expr {$x($j) + $unit}] [expr {$y($i) + $unit}]
        }
    }

    # p and n trunks over the inner edge of the side dummies, mirror images,
    # as narrow as the tracks above their 2 um pins to keep wiring capacitance down
    set pleft [on_grid [expr {$x(0) + $unit - $trunk}]]
    set pright [on_grid [expr {$x(0) + $unit}]]
    set nleft $x($last)
    set nright [on_grid [expr {$x($last) + $trunk}]]
    set trunktop [on_grid [expr {$y($rows) + $unit + $clear + $track}]]
    set pcenter [expr {($pleft + $pright) / 2.0}]
    set ncenter [expr {($nleft + $nright) / 2.0}]
    rect m4 [expr {$pcenter - $track / 2.0}] 0 [expr {$pcenter + $track / 2.0}] $trunktop
    rect m4 [expr {$ncenter - $track / 2.0}] 0 [expr {$ncenter + $track / 2.0}] $trunktop

    # Tracks run in the row gaps only, p below each active row from the left
    # trunk and n above it from the right one, so no met4 crosses a plate of the
    # other net and both nets get the same track length.
    for {set i 1} {$i <= $rows} {incr i} {
        set below [on_grid [expr {$y($i) - $clear}]]
        set above [on_grid [expr {$y($i) + $unit + $clear}]]
        rect m4 [expr {$pcenter - $track / 2.0}] [expr {$below - $track}] [expr {$nleft - $clear}] $below
        rect m4 [expr {$pright + $clear}] $above [expr {$ncenter + $track / 2.0}] [expr {$above + $track}]

        # Checkerboard, p where column plus row is even: with even rows and
        # columns both sides share one centroid and cancel gradients in x and y.
        # A p unit takes its via strip on its lower edge, an n unit on its upper.
        for {set j 1} {$j <= $cols} {incr j} {
            set x1 [expr {$x($j) + 0.1}]
            set x2 [expr {$x($j) + $unit - 0.1}]
            if {($j + $i) % 2 == 0} {
                rect m4 $x1 $below $x2 [expr {$y($i) + $inset + $contact + 0.1}]
                cap_contact [expr {$x($j) + $inset}] [expr {$y($i) + $inset}] \
                    [expr {$x($j) + $unit - $inset}] [expr {$y($i) + $inset + $contact}]
            } else {
                set upper [expr {$y($i) + $unit}]
                rect m4 $x1 [expr {$upper - $inset - $contact - 0.1}] $x2 $above
                cap_contact [expr {$x($j) + $inset}] [expr {$upper - $inset - $contact}] \
                    [expr {$x($j) + $unit - $inset}] [expr {$upper - $inset}]
            }
        }
    }

    # side dummies tied to the vss strips beside the trunks
    for {set i 0} {$i < $top} {incr i} {
        set y1 $y($i)
        set y2 [on_grid [expr {$y($i) + $unit}]]
        rect m4 0 $y1 [expr {$pleft - $clear}] $y2
        cap_contact [expr {$x(0) + $inset}] [expr {$y1 + $inset}] \
            [expr {$pleft - $clear - 0.1}] [expr {$y2 - $inset}]
        rect m4 [expr {$nright + $clear}] $y1 $width $y2
        cap_contact [expr {$nright + $clear + 0.1}] [expr {$y1 + $inset}] \
            [expr {$x($last) + $unit - $inset}] [expr {$y2 - $inset}]
    }

    # top dummy row under a vss band joining both strips
    rect m4 0 $y($top) $width $height
    for {set j 0} {$j <= $last} {incr j} {
        cap_contact [expr {$x($j) + $inset}] [expr {$y($top) + $inset}] \
            [expr {$x($j) + $unit - $inset}] [expr {$y($top) + $unit - $inset}]
    }

    # The bottom dummies sit between the trunks, so their band drops to the
    # met3 plate through via3 in the bottom margin instead of reaching a strip.
    set bandleft [on_grid [expr {$pright + $clear}]]
    set bandright [on_grid [expr {$nleft - $clear}]]
    rect m4 $bandleft 0.7 $bandright [on_grid [expr {$y(0) + $unit}]]
    rect via3 [expr {$bandleft + 0.3}] 1.0 [expr {$bandright - 0.3}] 2.0
    for {set j 1} {$j <= $cols} {incr j} {
        cap_contact [expr {$x($j) + $inset}] [expr {$y(0) + $inset}] \
            [expr {$x($j) + $unit - $inset}] [expr {$y(0) + $unit - $inset}]
    }

    # vss strips, via3 to the plate along their length
    set rightstrip [on_grid [expr {$width - $strip}]]
    rect via3 0.8 1.0 2.2 [expr {$height - 1.0}]
    rect via3 [expr {$width - 2.2}] 1.0 [expr {$width - 0.8}] [expr {$height - 1.0}]
    pin vss m4 0 0 $strip $height
    pin vss m4 $rightstrip 0 $width $height

    # pins at the trunk feet
    pin p m4 $pleft 0 $pright 2
    pin n m4 $nleft 0 $nright 2

    puts "$name: unit $unit um, $rows x $cols active, W $width H $height, p at $pcenter, n at $ncenter"
}
