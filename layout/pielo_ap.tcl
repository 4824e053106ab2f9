# pielo_ap: the all-pass delay, drawn from the kit's device generators
# Run by 'make layout' in build/layout; writes pielo_ap.gds there.

set here [file dirname [file normalize [info script]]]
foreach part {draw pielo_gm pielo_gm_lin pielo_gm_lean pielo_cmfb pielo_cmfb_lean floatarray} {
    source [file join $here $part.tcl]
}

# a power-down switch pair: drains to met2 risers right of each device, gates joined on
# met1 out to the left, sources and the substrate rings on a met1 vss bar underneath
proc ap_switch_pair {prefix x y} {
    foreach k {0 1} {
        set xk [expr {$x + 3.0 * $k}]
        place sky130_fd_pr__nfet_01v8 ${prefix}$k $xk $y w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0
        select cell ${prefix}$k
        lassign [box values] x1 y1 x2 y2
        move to [expr {round($xk * 200) - ($x2 - $x1) / 2}]i [expr {round($y * 200) - ($y2 - $y1) / 2}]i
        select clear
        rect li [expr {$xk - 0.79}] [expr {$y - 0.385}] [expr {$xk - 0.135}] [expr {$y - 0.2}]
        cm_mcon $xk [expr {$y - 0.84}]
        cm_via1 $xk [expr {$y + 0.45}]
        cm_via1 [expr {$xk + 0.22}] [expr {$y - 0.155}]
        hline metal2 [expr {$xk + 0.22}] [expr {$xk + 1.65}] [expr {$y - 0.155}] 0.32
    }
    rect metal1 [expr {$x - 1.8}] [expr {$y + 0.29}] [expr {$x + 3.16}] [expr {$y + 0.61}]
    rect metal1 [expr {$x - 1.2}] [expr {$y - 1.1}] [expr {$x + 4.2}] [expr {$y - 0.68}]
    cm_via1 [expr {$x - 1.6}] [expr {$y + 0.45}]
    # drain riser x positions
    return [list [expr {$x + 1.5}] [expr {$x + 4.5}]]
}

# whether a via stack at x stays 1 um clear of every riser
proc clear_of {x risers} {
    foreach r $risers {
        if {abs($x - $r) < 1.0} { return 0 }
    }
    return 1
}

proc draw_allpass {name c1 cf} {
    foreach cell [list pielo_gm_lin pielo_gm_lean pielo_cmfb pielo_cmfb_lean $c1 $cf] {
        set size($cell) [cell_size $cell]
    }
    set gap 2.0
    set track_width 0.8
    set bias_width 1.2
    set pitch 2.5

    # the row as in the netlist: xfb and xdamp take node 2 crossed, xdamp's outputs are node 2
    set row {
        xin   pielo_gm_lin    {inp inp inn inn outp n1p outn n1n cmc cmc1}
        xfb   pielo_gm_lean   {inp outn inn outp outp n1p outn n1n cmc cmc1}
        xcm1  pielo_cmfb      {outp n1p outn n1n cmc cmc1}
        xint  pielo_gm_lin    {inp n1p inn n1n outp outp outn outn cmc cmc2}
        xdamp pielo_gm_lean   {inp outn inn outp outp outp outn outn cmc cmc2}
        xcm2  pielo_cmfb_lean {outp outp outn outn cmc cmc2}
    }
    set bias {nbias nbias pcas pcas ncas ncas t3 t3 t2 t2 t1 t1 t0 t0 vcm vcm}

    set height 0
    foreach {instance cell nets} $row {
        set height [expr {max($height, [lindex $size($cell) 1])}]
    }

    # Node 2's tracks lie lowest, so that its pins rise the least, each over a met1 shield
    # on the input of its own side; node 1, cmc and the inputs lie above.
    set y [expr {$height + 4.5}]
    foreach net {outp outn} shield {inp inn} {
        set track($net) $y
        set shield_of($net) $shield
        set y [expr {$y + 6.0}]
    }
    set y [expr {$y - 1.0}]
    foreach net {n1p n1n cmc1 inp inn} {
        set track($net) $y
        set y [expr {$y + $pitch}]
    }
    set track(cmc2) $track(cmc1)
    set array_y [expr {$y + 1.0}]
    set y -3.5
    foreach net {nbias pcas ncas t3 t2 t1 t0 vcm pd} {
        set track($net) $y
        set y [expr {$y - $pitch}]
    }

    # Every cell hangs from the vdd rail, so that its top pins are as near the channel as
    # the tallest cell's; a shorter cell's vss rail drops to the row's on met1 straps under
    # 3 um, clear of the wide-metal spacing.
    load $name
    set x 0.0
    foreach {instance cell nets} $row {
        lassign $size($cell) width cell_height
        set y0 [expr {$height - $cell_height}]
        place_cell $cell $instance $x $y0
        foreach {pin net} [concat $nets $bias] {
            if {![info exists ::pin_box($cell,$pin)]} { continue }
            set px [expr {$x + [pin_x $cell $pin]}]
            lappend reach($net) $px
            if {$track($net) > 0} {
                rect metal2 [expr {$px - 0.25}] [expr {$height - 1.0}] [expr {$px + 0.25}] [expr {$track($net) + 0.4}]
                lappend riser_x $px
                if {$net eq "outn"} { lappend window $px }
            } else {
                rect metal2 [expr {$px - 0.25}] [expr {$track($net) - 0.4}] [expr {$px + 0.25}] [expr {$y0 + 1.0}]
            }
            via_at via2 $px $track($net) 0.5
        }
        load $name
        if {$y0 > 0} {
            foreach offset {10.0 20.0 30.0} {
                rect metal1 [expr {$x + $offset}] 0 [expr {$x + $offset + 2.5}] [expr {$y0 + 2.0}]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    set row_end [expr {$x - $gap}]

    # power-down switches: node 1's left of the row, node 2's right of it, each pair on a
    # vss strap from the rail
    set switch_y [expr {$height - 6.0}]
    set left_pair -7.0
    set right_pair [expr {$row_end + 3.0}]
    lassign [ap_switch_pair xpd1 $left_pair $switch_y] riser(n1p) riser(n1n)
    lassign [ap_switch_pair xpd2 $right_pair $switch_y] riser(outp) riser(outn)
    set left_strap [expr {$left_pair - 4.5}]
    set right_strap [expr {$right_pair + 6.0}]
    foreach strap [list $left_strap $right_strap] pair [list $left_pair $right_pair] {
        rect metal1 $strap 0 [expr {$strap + 2.0}] [expr {$switch_y - 0.68}]
        rect metal1 [expr {min($strap, $pair)}] [expr {$switch_y - 1.1}] [expr {max($strap + 2.0, $pair + 4.2)}] [expr {$switch_y - 0.68}]
    }
    lappend window $riser(outn)
    lappend riser_x $riser(n1p) $riser(n1n) $riser(outp) $riser(outn)
    foreach net {n1p n1n outp outn} {
        lappend reach($net) $riser($net)
        rect metal2 [expr {$riser($net) - 0.25}] [expr {$switch_y - 0.3}] [expr {$riser($net) + 0.25}] [expr {$track($net) + 0.4}]
        via_at via2 $riser($net) $track($net) 0.5
    }
    foreach pair [list $left_pair $right_pair] {
        set px [expr {$pair - 1.6}]
        lappend reach(pd) $px
        rect metal2 [expr {$px - 0.25}] [expr {$track(pd) - 0.4}] [expr {$px + 0.25}] [expr {$switch_y + 0.61}]
        via_at via2 $px $track(pd) 0.5
    }

    # rails across the gaps, vss out to both straps, vdd between them
    set left [expr {$left_strap - 2.0}]
    set right [expr {$right_strap + 4.0}]
    rect metal1 $left 0 $right 2.0
    rect metal1 [expr {$left_strap + 2.5}] [expr {$height - 2.0}] $row_end $height
    pin vss metal1 $left 0 [expr {$left + 2.0}] 2.0
    pin vdd metal1 [expr {$left_strap + 2.5}] [expr {$height - 2.0}] [expr {$left_strap + 4.5}] $height

    # Input shields under node 2, and met3 rails of the same input either side of its track,
    # joined to their inputs left of the row. Under a shield alone a track still fringes to
    # the substrate; the rails take that fringe too. outn's risers cross outp's shield
    # through windows, bridged by a narrow strip, so that they see little of the wrong input.
    set shield_left [expr {$left_pair - 2.0}]
    set joint $shield_left
    foreach net {outp outn} {
        set shield $shield_of($net)
        set from $shield_left
        if {$net eq "outp"} {
            foreach px [lsort -real $window] {
                rect metal1 $from [expr {$track($net) - 2.4}] [expr {$px - 1.0}] [expr {$track($net) + 2.4}]
                set from [expr {$px + 1.0}]
            }
            rect metal1 $shield_left [expr {$track($net) - 2.4}] [expr {$right - 1.5}] [expr {$track($net) - 2.1}]
        }
        rect metal1 $from [expr {$track($net) - 2.4}] [expr {$right - 1.5}] [expr {$track($net) + 2.4}]

        # rails in pieces between the same windows, each piece dropped to the shield
        set starts [list [expr {$shield_left + 2.0}]]
        set ends {}
        if {$net eq "outp"} {
            foreach px [lsort -real $window] {
                lappend ends [expr {$px - 1.0}]
                lappend starts [expr {$px + 1.0}]
            }
        }
        lappend ends [expr {$right - 1.5}]
        foreach side {-1 1} {
            set rail [expr {$track($net) + $side * 1.8}]
            foreach start $starts end $ends {
                hline metal3 $start $end $rail 0.8
                set drop [expr {$start + 0.5}]
                while {![clear_of $drop $riser_x]} {
                    set drop [expr {$drop + 0.5}]
                }
                if {$drop > $end - 0.5} { error "no room for a rail drop between $start and $end" }
                cm_via1 $drop $rail
                cm_via2 $drop $rail
            }
        }
        set joint [expr {$joint + 0.5}]
        cm_via1 $joint $track($net)
        vline metal2 $joint $track($net) $track($shield) 0.5
        via_at via2 $joint $track($shield) 0.5
        lappend reach($shield) $joint
        set joint [expr {$joint + 0.5}]
    }

    # capacitor arrays above the channel: node 1's over node 1's cells, the feed-forward
    # over node 2's, ending at the right edge
    lassign $size($cf) cf_width cf_height
    lassign $size($c1) c1_width c1_height
    set cf_x [expr {$right - $cf_width}]
    set c1_x [expr {$cf_x - $c1_width - 3.0}]
    place_cell $c1 xc1 $c1_x $array_y
    place_cell $cf xcf $cf_x $array_y
    foreach {cell origin nets} [list $c1 $c1_x {ta n1p tc n1p tb n1n bl inn br inn bm inp} \
            $cf $cf_x {ta outp tc outp tb outn bl inp br inp bm inn}] {
        foreach {pin net} $nets {
            set px [expr {$origin + [pin_x $cell $pin]}]
            lappend reach($net) $px
            rect metal4 [expr {$px - 0.4}] [expr {$track($net) - 0.4}] [expr {$px + 0.4}] [expr {$array_y + 1.0}]
            cm_via3 $px $track($net)
        }
    }

    # tracks from their first pin to their last; inputs, bias and pd out to the left edge,
    # node 2 out to the right, toward the subtractor
    foreach net [array names track] {
        if {![info exists reach($net)]} { continue }
        set first [tcl::mathfunc::min {*}$reach($net)]
        set last [tcl::mathfunc::max {*}$reach($net)]
        set half [expr {($track($net) < 0 ? $bias_width : $track_width) / 2.0}]
        if {$net in {inp inn nbias pcas ncas t3 t2 t1 t0 vcm pd}} {
            set first [expr {min($first, $left)}]
            pin $net metal3 $left [expr {$track($net) - $half}] [expr {$left + 1.0}] [expr {$track($net) + $half}]
        } elseif {$net in {outp outn}} {
            set last $right
            pin $net metal3 [expr {$right - 1.0}] [expr {$track($net) - $half}] $right [expr {$track($net) + $half}]
        }
        rect metal3 [expr {$first - 0.5}] [expr {$track($net) - $half}] [expr {$last + 0.5}] [expr {$track($net) + $half}]
    }
}

# cells, arrays, then the all-pass; node 1's MIMs 5.03 pF a side, the feed-forward's 2.80 pF
# (spice/pielo_ap.spice)
draw_pielo_gm_lin
draw_pielo_gm_lean
draw_pielo_cmfb
draw_pielo_cmfb_lean
draw_floatarray pielo_ap_c1 24.85 2
draw_floatarray pielo_ap_cf 26.42 1
draw_allpass pielo_ap pielo_ap_c1 pielo_ap_cf

load pielo_ap
select top cell
gds write pielo_ap.gds
quit -noprompt
