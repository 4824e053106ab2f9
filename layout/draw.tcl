# Drawing helpers shared by every drawn cell (um, snapped to the 5 nm grid).
# Sourced by each top file in layout/ before the cells it draws.

drc off

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# wires by centre line and width
proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a labelled port; its place is kept for the level above
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pin_box([cellname list self],$name) [list $x1 $y1 $x2 $y2]
}

# place a kit device from its generator with its lower-left near (x, y)
proc place {gen inst x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    set p [sky130::${gen}_defaults]
    foreach {k v} $args { dict set p $k $v }
    magic::gencell sky130::$gen $inst {*}$p
}

# contacts centred on (x, y): a pad on each metal, half widths given, and the cut
proc cm_contact {x y lower lower_half upper upper_half cut cut_half} {
    rect $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    rect $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    rect $cut [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
}

proc cm_via1 {x y} { cm_contact $x $y metal1 0.16 metal2 0.16 via1 0.13 }
proc cm_via2 {x y} { cm_contact $x $y metal2 0.2 metal3 0.2 via2 0.14 }
proc cm_via3 {x y} { cm_contact $x $y metal3 0.22 metal4 0.22 via3 0.16 }
proc cm_mcon {x y} { cm_contact $x $y li 0.15 metal1 0.16 mcon 0.085 }

# placing cells in a block's top, in um; Magic's internal units are 5 nm
proc microns {value} { return [expr {$value / 200.0}] }

proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]]]
}

# a pin's x centre in its own cell, in um
proc pin_x {cell name} {
    lassign $::pin_box($cell,$name) x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc via_at {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place_cell {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
}
