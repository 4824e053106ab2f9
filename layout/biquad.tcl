# Top of a low-pass biquad: one row of cells (node 1's three gm cells and CMFB, then node 2's
# gm cell and CMFB), signal channels above, bias and trim below, and the two node capacitor
# arrays c1 and c2 above the channels. Sourced after draw.tcl, pielo_gm.tcl, pielo_cmfb.tcl
# and caparray.tcl; draw_biquad draws the cell name.

proc draw_biquad {name c1 c2} {
    foreach cell [list pielo_gm pielo_cmfb $c1 $c2] {
        set size($cell) [cell_size $cell]
    }
    set gap 2.0
    set track_width 0.8
    set pitch 2.0

    # one row, node 1 then node 2, each cell's pins to the biquad's nets
    set row {
        xin   pielo_gm   {inp inp inn inn outp n1p outn n1n cmc cmc1}
        xfb   pielo_gm   {inp outn inn outp outp n1p outn n1n cmc cmc1}
        xdamp pielo_gm   {inp n1n inn n1p outp n1p outn n1n cmc cmc1}
        xcm1  pielo_cmfb {outp n1p outn n1n cmc cmc1}
        xint  pielo_gm   {inp n1p inn n1n outp outp outn outn cmc cmc2}
        xcm2  pielo_cmfb {outp outp outn outn cmc cmc2}
    }
    set bias {nbias nbias pcas pcas ncas ncas t3 t3 t2 t2 t1 t1 t0 t0 vcm vcm}

    # channels: signals above the row, bias and trim below, one met3 track a net
    set height [lindex $size(pielo_gm) 1]
    set upper {inp inn n1p n1n outp outn cmc1 cmc2}
    set y [expr {$height + 3.0}]
    foreach net $upper {
        if {$net eq "cmc2"} { set track($net) $track(cmc1); continue }
        set track($net) $y
        set y [expr {$y + $pitch}]
    }
    set array_y [expr {$y + 1.0}]
    set y -3.0
    foreach net {nbias pcas ncas t3 t2 t1 t0 vcm} {
        set track($net) $y
        set y [expr {$y - $pitch}]
    }

    load $name
    set x 0.0
    foreach {instance cell nets} $row {
        place_cell $cell $instance $x 0
        lassign $size($cell) width cell_height
        foreach {pin net} [concat $nets $bias] {
            if {![info exists ::pin_box($cell,$pin)]} { continue }
            set offset [pin_x $cell $pin]
            set px [expr {$x + $offset}]
            lappend reach($net) $px
            if {[info exists track($net)] && $track($net) > 0} {
                rect metal2 [expr {$px - 0.25}] [expr {$cell_height - 1.0}] [expr {$px + 0.25}] [expr {$track($net) + 0.4}]
            } else {
                rect metal2 [expr {$px - 0.25}] [expr {$track($net) - 0.4}] [expr {$px + 0.25}] 1.0
            }
            via_at via2 $px $track($net) 0.5
        }
        load $name

        # a short cell's vdd rail reaches the row's on met1 straps under 3 um, clear of the wide-metal spacing
        if {$cell_height < $height} {
            foreach offset {10.0 20.0 30.0} {
                rect metal1 [expr {$x + $offset}] [expr {$cell_height - 2.0}] [expr {$x + $offset + 2.5}] $height
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    set row_end [expr {$x - $gap}]

    # rails across the gaps, out to the port ends and to the vss stack on the right
    set left -6.0
    rect metal1 $left 0 [expr {$row_end + 6.0}] 2.0
    rect metal1 $left [expr {$height - 2.0}] $row_end $height
    pin vss metal1 $left 0 [expr {$left + 2.0}] 2.0
    pin vdd metal1 $left [expr {$height - 2.0}] [expr {$left + 2.0}] $height

    # capacitor arrays above the upper channel, C2 ending over the vss stack
    lassign $size($c2) c2_width c2_height
    lassign $size($c1) c1_width c1_height
    set c2_x [expr {$row_end + 6.0 - $c2_width}]
    set c1_x [expr {$c2_x - $c1_width - 3.0}]
    place_cell $c1 xc1 $c1_x $array_y
    place_cell $c2 xc2 $c2_x $array_y

    # the arrays' facing vss strips joined low down; abutted full height they leave
    # a notch that met4.5a flags where C1 ends
    rect metal4 [expr {$c2_x - 3.5}] $array_y [expr {$c2_x + 0.5}] [expr {$array_y + 6.0}]
    foreach {cell origin p n} [list $c1 $c1_x n1p n1n $c2 $c2_x outp outn] {
        foreach {pin net} [list p $p n $n] {
            set px [expr {$origin + [pin_x $cell $pin]}]
            lappend reach($net) $px
            rect metal4 [expr {$px - 1.0}] [expr {$track($net) - 0.5}] [expr {$px + 1.0}] [expr {$array_y + 1.0}]
            via_at via3 $px $track($net) 0.6
        }
    }

    # vss stack from the rail to C2's right strip
    set stack_x [expr {$row_end + 4.5}]
    foreach type {via1 via2 via3} { via_at $type $stack_x 1.0 1.2 }
    rect metal4 [expr {$stack_x - 1.5}] 0 [expr {$row_end + 6.0}] [expr {$array_y + 2.0}]

    # tracks from their first pin to their last, inputs and bias out to the left edge,
    # outputs to the right, toward the second biquad
    set right [expr {$row_end + 6.0}]
    foreach net [array names track] {
        if {![info exists reach($net)]} { continue }
        set first [tcl::mathfunc::min {*}$reach($net)]
        set last [tcl::mathfunc::max {*}$reach($net)]
        set half [expr {$track_width / 2.0}]
        if {$net in {inp inn nbias pcas ncas t3 t2 t1 t0 vcm}} {
            set first $left
            pin $net metal3 $left [expr {$track($net) - $half}] [expr {$left + 1.0}] [expr {$track($net) + $half}]
        } elseif {$net in {outp outn}} {
            set last $right
            pin $net metal3 [expr {$right - 1.0}] [expr {$track($net) - $half}] $right [expr {$track($net) + $half}]
        }
        rect metal3 [expr {$first - 0.5}] [expr {$track($net) - $half}] [expr {$last + 0.5}] [expr {$track($net) + $half}]
    }
}
