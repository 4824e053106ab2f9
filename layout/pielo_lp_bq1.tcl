# pielo_lp_bq1: the first low-pass biquad, drawn from the kit's device generators
# Run by 'make layout' in build/layout; writes pielo_lp_bq1.gds there.

drc off

# drawing helpers (um, snapped to the 5 nm grid)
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


# pielo_gm: degenerated transconductor of the gm-C biquad, drawn from the kit's generators


proc gm_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via on a 0.23 um contact strip, which needs a metal1 pad around it
proc gm_via1_strip {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    gm_via1 $x $y
}

# substrate or well tap strip, with metal1 on top where asked
proc gm_tap {kind x1 y1 x2 y2 metal} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cx1 [expr {$x1 + 0.2}]
        set cx2 [expr {$x2 - 0.2}]
        set cy1 [expr {$ym - 0.085}]
        set cy2 [expr {$ym + 0.085}]
    } else {
        set cx1 [expr {$xm - 0.085}]
        set cx2 [expr {$xm + 0.085}]
        set cy1 [expr {$y1 + 0.2}]
        set cy2 [expr {$y2 - 0.2}]
    }
    rect $cont $cx1 $cy1 $cx2 $cy2
    rect li $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon $cx1 $cy1 $cx2 $cy2
        rect m1 $x1 $y1 $x2 $y2
    }
}

# kit MOSFET with its diffusion centred on (x, y)
proc gm_fet {gen inst x y args} {
    place $gen $inst $x $y {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set llx [expr {round($x * 200) - ($x2 - $x1) / 2}]
    set lly [expr {round($y * 200) - ($y2 - $y1) / 2}]
    move to ${llx}i ${lly}i
    select clear
}

# kit res_high_po, 6 um wide unless asked, with its poly lower-left at (x, y)
proc gm_res {inst x y l {gen sky130_fd_pr__res_high_po_5p73} {w 6}} {
    place $gen $inst $x $y w $w wmax $w l $l guard 0
    select cell $inst
    move to [expr {round($x * 200)}]i [expr {round($y * 200)}]i
    select clear
    return [expr {$y + $l + 4.16}]
}

# one row of single fingers, pattern letters A, B (devices) and D (dummy)
proc gm_row {gen prefix xc yc pitch pattern w l} {
    set n [string length $pattern]
    lassign [gm_pad $gen $l] gap hw
    # narrow gate pads are grown outwards to the minimum metal1 area
    set grow [expr {max(0.0, 0.09 / (2 * $hw) - 0.23)}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$xc + ($i - ($n - 1) / 2.0) * $pitch}]
        gm_fet $gen ${prefix}$i $x $yc w $w l $l nf 1 guard 0
        if {$grow > 0} {
            foreach side {1 -1} {
                set inner [expr {$yc + $side * ($w / 2.0 + $gap)}]
                set outer [expr {$inner + $side * (0.23 + $grow)}]
                rect m1 [expr {$x - $hw}] [expr {min($inner, $outer)}] [expr {$x + $hw}] [expr {max($inner, $outer)}]
            }
        }
        lappend xs $x
    }
    return $xs
}

# source/drain offset of the contact strips from the finger centre
proc gm_sd {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# gate pad: gap from the diffusion edge and half width of its metal1
proc gm_pad {gen l} {
    if {[string match *pfet* $gen]} {
        set gap 0.205
    } else {
        set gap 0.16
    }
    return [list $gap [expr {max($l - 0.04, 0.29) / 2.0}]]
}

# strips of the device fingers onto their met2 tracks; nets holds {drain source}
# for A and B, and alternate fingers are mirrored so each device sees both orientations
proc gm_strips {xs pattern l nets tracks} {
    set sd [gm_sd $l]
    set i 0
    foreach x $xs {
        set role [string index $pattern $i]
        if {$role ne "D"} {
            lassign [dict get $nets $role] drain source
            if {$i % 2} {
                set left $source
                set right $drain
            } else {
                set left $drain
                set right $source
            }
            gm_via1_strip [expr {$x - $sd}] [dict get $tracks $left]
            gm_via1_strip [expr {$x + $sd}] [dict get $tracks $right]
        }
        incr i
    }
}

# metal1 bar over the gate pads of the active fingers on one side (1 top, -1 bottom),
# with a via to the met2 bias track laid on it; returns the track's y
proc gm_gatebar {gen xs pattern l yc w side} {
    lassign [gm_pad $gen $l] gap hw
    set inner [expr {$yc + $side * ($w / 2.0 + $gap)}]
    set outer [expr {$inner + $side * 0.33}]
    set ybar [expr {($inner + $outer) / 2.0}]
    set active {}
    set i 0
    foreach x $xs {
        if {[string index $pattern $i] ne "D"} {
            lappend active $x
        }
        incr i
    }
    rect m1 [expr {[lindex $active 0] - $hw}] [expr {min($inner, $outer)}] \
        [expr {[lindex $active end] + $hw}] [expr {max($inner, $outer)}]
    foreach x $active {
        gm_via1 $x $ybar
    }
    return $ybar
}

# dummy finger: gate and both strips joined on one side, tied by li to a supply strip at tiex
proc gm_dummy {gen x yc w l side tiex} {
    set sd [gm_sd $l]
    lassign [gm_pad $gen $l] gap hw
    set edge [expr {$yc + $side * $w / 2.0}]
    set padout [expr {$edge + $side * ($gap + 0.23)}]
    set inside [expr {$edge - $side * 0.5}]
    rect m1 [expr {$x - $sd - 0.115}] [expr {min($padout, $inside)}] \
        [expr {$x + $sd + 0.115}] [expr {max($padout, $inside)}]
    if {$tiex < $x} {
        rect li $tiex [expr {$yc - 0.3}] [expr {$x - $sd + 0.085}] [expr {$yc + 0.3}]
    } else {
        rect li [expr {$x + $sd - 0.085}] [expr {$yc - 0.3}] $tiex [expr {$yc + 0.3}]
    }
}

proc gm_dummies {gen xs l yc w side left right} {
    gm_dummy $gen [lindex $xs 0] $yc $w $l $side $left
    gm_dummy $gen [lindex $xs end] $yc $w $l $side $right
}

# x extent of a row's tracks, just past the strips of its active fingers
proc gm_span {xs l} {
    set sd [expr {[gm_sd $l] + 0.25}]
    return [list [expr {[lindex $xs 1] - $sd}] [expr {[lindex $xs end-1] + $sd}]]
}

# one matched row: fingers, their strips onto the tracks, end dummies; returns the finger centres
proc gm_pair {gen prefix xc y pitch pattern w l nets tracks side ring ringr} {
    set xs [gm_row $gen $prefix $xc $y $pitch $pattern $w $l]
    gm_strips $xs $pattern $l $nets $tracks
    gm_dummies $gen $xs $l $y $w $side $ring $ringr
    return $xs
}

# a left-half track out to the left link column and a right-half one out to the right
proc gm_halves {tracks x1 x2 left right names width} {
    foreach {a b} $names {
        hline m2 $left $x2 [dict get $tracks $a] $width
        hline m2 $x1 $right [dict get $tracks $b] $width
    }
}

# a met1 bridge that takes a met2 bias line under the trunk at x
proc gm_dip {x y width} {
    hline m1 [expr {$x - 1.1}] [expr {$x + 1.1}] $y $width
    gm_via1 [expr {$x - 0.9}] $y
    gm_via1 [expr {$x + 0.9}] $y
}

proc draw_pielo_gm {} {
    load pielo_gm

    # frame
    set W 56.0
    set H 113.5
    set xc [expr {$W / 2.0}]
    set track 0.4
    set bias 0.5

    # link columns just outside the widest row, side channels for the trunks
    set xl [expr {$xc - 14.5}]
    set xr [expr {$xc + 14.5}]
    set ring 1.15
    set ringr [expr {$W - $ring}]
    set x_pcas 3.5
    set x_inp 5.5
    set x_nbias 7.5
    set x_outn 10.5
    set x_ncas [expr {$W - 3.5}]
    set x_inn [expr {$W - 5.5}]
    set x_outp [expr {$W - 10.5}]

    # row heights, bottom to top
    set y_sw 5.7
    set y_branch 10.0
    set y_lad 24.5
    set y_tstrip 46.75
    set y_t 53.7
    set y_m 63.5
    set y_k 72.7
    set y_pring 76.85
    set y_nwell_lo 78.1
    set y_nring_lo 78.75
    set y_c 83.3
    set y_p 92.8
    set y_nring_hi 99.35
    set y_nwell_hi 100
    set y_rs 101.3

    # ladder columns: dummy, R3, R2, R1, R0, RB, dummy, with node wiring in the gaps
    set pitch 7.5
    set xlad {}
    set gaps {}
    for {set k 0} {$k < 7} {incr k} {
        lappend xlad [expr {$xc + ($k - 3) * $pitch - 3.0}]
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend gaps [expr {[lindex $xlad $k] + 6.75}]
    }
    set g0 [lindex $gaps 0]
    set g5 [lindex $gaps 5]

    # supply rails
    pin vss m1 0 0 [on_grid $W] 2
    pin vdd m1 0 [on_grid [expr {$H - 2}]] [on_grid $W] [on_grid $H]

    # p+ guard ring around the NMOS half and the ladder
    gm_tap p 0.9 0.75 [expr {$W - 0.9}] 1.25 1
    gm_tap p 0.9 0.75 1.4 [expr {$y_pring + 0.25}] 1
    gm_tap p [expr {$W - 1.4}] 0.75 [expr {$W - 0.9}] [expr {$y_pring + 0.25}] 1
    gm_tap p 0.9 [expr {$y_pring - 0.25}] [expr {$W - 0.9}] [expr {$y_pring + 0.25}] 0
    rect m1 0.6 0 1.7 [expr {$y_pring + 0.25}]
    rect m1 [expr {$W - 1.7}] 0 [expr {$W - 0.6}] [expr {$y_pring + 0.25}]

    # tail sources return on this strip to the ring sides
    gm_tap p 0.9 [expr {$y_tstrip - 0.25}] [expr {$W - 0.9}] [expr {$y_tstrip + 0.25}] 1
    rect m1 0.9 [expr {$y_tstrip - 0.35}] [expr {$W - 0.9}] [expr {$y_tstrip + 0.35}]

    # nwell and its n+ ring, strapped to vdd along the cell sides
    rect nwell 0.5 $y_nwell_lo [expr {$W - 0.5}] $y_nwell_hi
    gm_tap n 0.9 [expr {$y_nring_lo - 0.25}] 1.4 [expr {$y_nring_hi + 0.25}] 1
    gm_tap n [expr {$W - 1.4}] [expr {$y_nring_lo - 0.25}] [expr {$W - 0.9}] [expr {$y_nring_hi + 0.25}] 1
    gm_tap n 0.9 [expr {$y_nring_lo - 0.25}] [expr {$W - 0.9}] [expr {$y_nring_lo + 0.25}] 0
    gm_tap n 0.9 [expr {$y_nring_hi - 0.25}] [expr {$W - 0.9}] [expr {$y_nring_hi + 0.25}] 0
    rect m1 0.6 [expr {$y_nring_lo - 0.25}] 1.7 $H
    rect m1 [expr {$W - 1.7}] [expr {$y_nring_lo - 0.25}] [expr {$W - 0.6}] $H

    # tails T1/T2
    set gen sky130_fd_pr__nfet_01v8
    set pat DABBAABBAD
    set tr [dict create vss 49.0 s1 52.9 s2 54.1]
    set xs [gm_pair $gen xt $xc $y_t 2.0 $pat 11 1 {A {s1 vss} B {s2 vss}} $tr -1 $ring $ringr]
    set y_nbias [gm_gatebar $gen $xs $pat 1 $y_t 11 1]
    lassign [gm_span $xs 1] x1 x2
    set xdl [expr {[lindex $xs 0] - 2.7}]
    set xdr [expr {[lindex $xs end] + 2.7}]
    hline m2 [expr {$xdl - 0.25}] [expr {$xdr + 0.25}] [dict get $tr vss] $track
    foreach x [list $xdl $xdr] {
        vline m1 $x $y_tstrip [expr {[dict get $tr vss] + 0.2}] $track
        gm_via1 $x [dict get $tr vss]
    }
    hline m2 [expr {$g0 - 0.2}] $x2 [dict get $tr s1] $track
    hline m2 $x1 [expr {$g5 + 0.2}] [dict get $tr s2] $track
    hline m2 $x_nbias [expr {$W - $x_nbias}] $y_nbias $bias
    set t_s1 [dict get $tr s1]
    set t_s2 [dict get $tr s2]

    # input pair M1/M2, one gate track each above the row
    set gen sky130_fd_pr__nfet_01v8_lvt
    set pat DABBAABBAABBAD
    set tr [dict create s1 61.3 s2 62.5 d1 64.5 d2 65.7]
    set xs [gm_pair $gen xm $xc $y_m 1.5 $pat 6 0.5 {A {d1 s1} B {d2 s2}} $tr -1 $ring $ringr]
    # substrate taps at the row ends keep the pair within latch-up reach of a tap;
    # the dummy ties cross them, which ties them to the ring
    foreach x [list [expr {[lindex $xs 0] - 1.4}] [expr {[lindex $xs end] + 1.4}]] {
        gm_tap p [expr {$x - 0.25}] [expr {$y_m - 3.0}] [expr {$x + 0.25}] [expr {$y_m + 3.0}] 0
    }
    set y_inn 67.5
    set y_inp 68.4
    lassign [gm_pad $gen 0.5] gap hw
    set i 0
    foreach x $xs {
        set role [string index $pat $i]
        if {$role ne "D"} {
            set yg [expr {$role eq "A" ? $y_inp : $y_inn}]
            rect m1 [expr {$x - $hw}] [expr {$y_m + 3 + $gap}] [expr {$x + $hw}] [expr {$yg + 0.2}]
            gm_via1 $x $yg
        }
        incr i
    }
    lassign [gm_span $xs 0.5] x1 x2
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {s1 s2 d1 d2} $track
    hline m2 [expr {$x_inp - 0.25}] $x2 $y_inp $bias
    hline m2 $x1 [expr {$x_inn + 0.25}] $y_inn $bias
    set m_tr $tr

    # NMOS cascodes K1/K2
    set pat DABBAD
    set tr [dict create d1 70.5 d2 71.7 outn 73.7 outp 74.9]
    set xs [gm_pair $gen xk $xc $y_k 1.5 $pat 6 0.5 {A {outn d1} B {outp d2}} $tr 1 $ring $ringr]
    set y_ncas [gm_gatebar $gen $xs $pat 0.5 $y_k 6 -1]
    lassign [gm_span $xs 0.5] x1 x2
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {d1 d2 outn outp} $track
    # ncas dips to metal1 under the inn trunk
    # bias tracks run as far on both sides so both output halves cross them alike
    hline m2 [expr {$W - $x_inn + 0.7}] [expr {$x_inn - 0.7}] $y_ncas $bias
    hline m2 [expr {$x_inn + 0.7}] [expr {$x_ncas + 0.25}] $y_ncas $bias
    gm_dip $x_inn $y_ncas $bias
    set k_tr $tr

    # PMOS cascodes C1/C2
    set gen sky130_fd_pr__pfet_01v8_lvt
    set pat DABBAABBAABBAABBAD
    set tr [dict create outn 80.8 outp 82.0 x1 84.2 x2 85.4]
    set xs [gm_pair $gen xc $xc $y_c 1.5 $pat 6.6 0.5 {A {outn x1} B {outp x2}} $tr 1 $ring $ringr]
    set y_pcas [gm_gatebar $gen $xs $pat 0.5 $y_c 6.6 -1]
    lassign [gm_span $xs 0.5] x1 x2
    hline m2 [expr {$x_outn - 0.25}] $x2 [dict get $tr outn] $track
    hline m2 $x1 [expr {$x_outp + 0.25}] [dict get $tr outp] $track
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {x1 x2} $track
    # pcas dips to metal1 under the inp trunk
    hline m2 [expr {$x_pcas - 0.25}] [expr {$x_inp - 0.7}] $y_pcas $bias
    hline m2 [expr {$x_inp + 0.7}] [expr {$W - $x_inp - 0.7}] $y_pcas $bias
    gm_dip $x_inp $y_pcas $bias
    set c_tr $tr

    # PMOS loads P1/P2
    set gen sky130_fd_pr__pfet_01v8
    set pat DABBAABBAD
    set tr [dict create x1 88.7 x2 89.9 sp1 95.7 sp2 96.9]
    set xs [gm_pair $gen xp $xc $y_p 1.4 $pat 9.9 0.35 {A {x1 sp1} B {x2 sp2}} $tr -1 $ring $ringr]
    set y_cmc [gm_gatebar $gen $xs $pat 0.35 $y_p 9.9 1]
    lassign [gm_span $xs 0.35] x1 x2
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {x1 x2 sp1 sp2} $track
    hline m2 $x1 $x2 $y_cmc $bias
    set p_tr $tr

    # source resistors RS1/RS2 side by side, vdd at the top
    set x_rs1 [expr {$xc - 0.75 - 6}]
    set x_rs2 [expr {$xc + 0.75}]
    set top [gm_res xrs1 $x_rs1 $y_rs 5.45]
    gm_res xrs2 $x_rs2 $y_rs 5.45
    foreach x [list $x_rs1 $x_rs2] {
        rect m1 [expr {$x + 0.02}] [expr {$top - 1.0}] [expr {$x + 5.98}] [expr {$H - 1.0}]
    }
    set y_sp [expr {$y_rs + 1.0}]
    rect m1 [expr {$xl - 0.2}] [expr {$y_sp - 0.3}] [expr {$x_rs1 + 0.5}] [expr {$y_sp + 0.3}]
    rect m1 [expr {$x_rs2 + 5.5}] [expr {$y_sp - 0.3}] [expr {$xr + 0.2}] [expr {$y_sp + 0.3}]

    # links between rows on the two link columns, left half nets on the left
    foreach {x lo hi} [list \
            $xl $t_s1 [dict get $m_tr s1] $xr $t_s2 [dict get $m_tr s2] \
            $xl [dict get $m_tr d1] [dict get $k_tr d1] $xr [dict get $m_tr d2] [dict get $k_tr d2] \
            $xl [dict get $k_tr outn] [dict get $c_tr outn] $xr [dict get $k_tr outp] [dict get $c_tr outp] \
            $xl [dict get $c_tr x1] [dict get $p_tr x1] $xr [dict get $c_tr x2] [dict get $p_tr x2] \
            $xl [dict get $p_tr sp1] $y_sp $xr [dict get $p_tr sp2] $y_sp] {
        vline m1 $x [expr {$lo - 0.2}] [expr {$hi + 0.2}] $track
        gm_via1 $x $lo
        if {$hi != $y_sp} {
            gm_via1 $x $hi
        }
    }

    # trim ladder: the series strips in one row between dummies, s1 at R3's foot and s2 at
    # RB's head
    set names {xdl xr3 xr2 xr1 xr0 xrb xdr}
    set lens {16.70 16.70 4.82 1.96 0.57 15.45 16.70}
    set tops {}
    for {set k 0} {$k < 7} {incr k} {
        lappend tops [gm_res [lindex $names $k] [lindex $xlad $k] $y_lad [lindex $lens $k]]
    }
    set y_bot [expr {$y_lad + 1.0}]

    # ladder dummies onto the ring sides
    set xd [lindex $xlad 0]
    set xe [expr {[lindex $xlad 6] + 6.0}]
    foreach y [list $y_bot [expr {[lindex $tops 0] - 1.0}]] {
        hline m1 1.0 [expr {$xd + 0.5}] $y 1.0
        hline m1 [expr {$xe - 0.5}] [expr {$W - 1.0}] $y 1.0
    }

    # branch strips under RB, one row of narrow strips between dummies with their rb heads
    # level at the top; the rb wire comes down between the left dummy and G2
    set narrow sky130_fd_pr__res_high_po_0p69
    set g4 [lindex $gaps 4]
    set branch_names {xgdl xg2 xg1 xg0a xg0b xgdr}
    set branch_lens {10.07 4.74 9.96 10.07 10.07 10.07}
    set longest [tcl::mathfunc::max {*}$branch_lens]
    set y_branch_top [expr {$y_branch + $longest + 4.16}]
    set bxs [list [expr {$g4 - 1.35}]]
    for {set k 0} {$k < 5} {incr k} {
        lappend bxs [expr {$g4 + 1.05 + $k * 2.4}]
    }
    set bfoot {}
    foreach name $branch_names x $bxs l $branch_lens {
        set y [expr {$y_branch_top - $l - 4.16}]
        gm_res $name $x $y $l $narrow 0.69
        lappend bfoot [expr {$y + 1.08}]
    }
    set b_top [expr {$y_branch_top - 1.08}]
    set bc {}
    foreach x $bxs {
        lappend bc [expr {$x + 0.345}]
    }

    # rb across the heads of G2, G1 and G0A; G0A and G0B joined at their feet
    hline m1 [expr {$g4 - 0.25}] [expr {[lindex $bxs 3] + 0.69}] $b_top 0.6
    hline m1 [lindex $bxs 3] [expr {[lindex $bxs 4] + 0.69}] [lindex $bfoot 3] 0.6

    # branch dummies to vss: the left one down to the rail, the right one to the ring
    set xdummy [lindex $bc 0]
    vline m1 $xdummy 1.0 [expr {$b_top + 0.8}] 0.4
    foreach y [list [lindex $bfoot 5] $b_top] {
        hline m1 [lindex $bxs 5] [expr {$W - 1.0}] $y 0.6
    }

    # series switches under R3 to R0, each between the gaps of its segment's two nodes
    set gen sky130_fd_pr__nfet_01v8
    set y_a 6.9
    set y_b 4.5
    set sd [gm_sd 0.15]
    lassign [gm_pad $gen 0.15] gap hw
    set inner [expr {$y_sw - 2.5 - $gap}]
    set sw {t3 s1 r2 t2 r2 r1 t1 r1 r0 t0 r0 rb}
    set k 0
    foreach {gate a b} $sw {
        set sc [expr {$xc + ($k - 2) * $pitch}]
        set xs [gm_row $gen xs${gate}_ $sc $y_sw 1.1 ABBA 5 0.15]
        gm_strips $xs ABBA 0.15 {A {a b} B {a b}} [dict create a $y_a b $y_b]
        rect m1 [expr {[lindex $xs 0] - $hw}] [expr {$inner - 0.33}] [expr {[lindex $xs end] + $hw}] $inner
        gm_via1 $sc [expr {$inner - 0.165}]
        vline m2 $sc 0 $inner $bias
        pin $gate m2 [on_grid [expr {$sc - 0.25}]] 0 [on_grid [expr {$sc + 0.25}]] 1
        set gate_x($gate) $sc
        hline m2 [expr {[lindex $gaps $k] - 0.2}] [expr {[lindex $xs end] + $sd + 0.2}] $y_a $track
        hline m2 [expr {[lindex $xs 0] - $sd - 0.2}] [expr {[lindex $gaps [expr {$k + 1}]] + 0.2}] $y_b $track
        # s1 reaches S3 on met2
        if {$k > 0} {
            gm_via1 [lindex $gaps $k] $y_a
        }
        gm_via1 [lindex $gaps [expr {$k + 1}]] $y_b
        incr k
    }

    # branch switches under their strips, from g2, g1 and g0 to s2; each gate joins the
    # series switch of the same bit over a met3 bridge under the switch row
    set branch_switches [list t2 [expr {[lindex $bc 1] + 0.255}] AA [lindex $bc 1] [lindex $bfoot 1] 0.6 \
        t1 [lindex $bc 2] A [lindex $bc 2] [lindex $bfoot 2] 1.4 \
        t0 [lindex $bc 4] A [lindex $bc 4] $b_top 2.2]
    set s2_left {}
    set s2_right {}
    foreach {gate sc pattern drop y_drop y_bridge} $branch_switches {
        set xs [gm_row $gen xsg${gate}_ $sc $y_sw 1.1 $pattern 5 0.15]
        gm_strips $xs $pattern 0.15 {A {a b}} [dict create a $y_a b $y_b]
        rect m1 [expr {[lindex $xs 0] - $hw}] [expr {$inner - 0.33}] [expr {[lindex $xs end] + $hw}] $inner
        gm_via1 $sc [expr {$inner - 0.165}]
        vline m2 $sc [expr {$y_bridge - 0.2}] $inner $bias
        hline m2 [expr {min([lindex $xs 0] - $sd, $drop) - 0.2}] [expr {max([lindex $xs end] + $sd, $drop) + 0.2}] \
            $y_a $track
        lappend s2_left [expr {[lindex $xs 0] - $sd - 0.2}]
        lappend s2_right [expr {[lindex $xs end] + $sd + 0.2}]

        # drop from the strip's head to the switch
        vline m2 $drop [expr {$y_a - 0.2}] [expr {$y_drop + 0.2}] $track
        gm_via1 $drop $y_drop

        # met3 bridge to the series switch's gate line
        set x0 $gate_x($gate)
        hline m3 $x0 $sc $y_bridge 0.4
        cm_via2 $x0 $y_bridge
        cm_via2 $sc $y_bridge
    }
    hline m2 [tcl::mathfunc::min {*}$s2_left] [tcl::mathfunc::max {*}$s2_right] $y_b $track

    # series ladder nodes down the gaps to the switches: tops of the columns either side
    # for the odd gaps, feet for the even ones
    foreach k {1 3} {
        set g [lindex $gaps $k]
        set t_left [expr {[lindex $tops $k] - 1.0}]
        set t_right [expr {[lindex $tops [expr {$k + 1}]] - 1.0}]
        vline m1 $g [expr {$y_b - 0.2}] [expr {max($t_left, $t_right) + 0.3}] $bias
        hline m1 [expr {$g - 1.0}] $g $t_left 0.6
        hline m1 $g [expr {$g + 1.0}] $t_right 0.6
    }
    foreach k {2 4} {
        set g [lindex $gaps $k]
        vline m1 $g [expr {$y_b - 0.2}] [expr {$y_bot + 0.3}] $bias
        hline m1 [expr {$g - 1.0}] [expr {$g + 1.0}] $y_bot 0.6
    }

    # s1 from the tail drains to R3's foot and S3; s2 to RB's head and the branch switches
    vline m2 $g0 [expr {$y_a - 0.2}] [expr {$t_s1 + 0.2}] $track
    hline m1 [expr {$g0 - 0.25}] [expr {$g0 + 1.0}] $y_bot 0.6
    gm_via1 $g0 $y_bot
    set t_rb [expr {[lindex $tops 5] - 1.0}]
    hline m1 [expr {$g5 - 1.0}] [expr {$g5 + 0.25}] $t_rb 0.6
    vline m2 $g5 [expr {$y_b - 0.2}] [expr {$t_s2 + 0.2}] $track
    gm_via1 $g5 $t_rb

    # bias and signal trunks to the pins
    foreach {name x y} [list pcas $x_pcas $y_pcas nbias $x_nbias $y_nbias ncas $x_ncas $y_ncas] {
        vline m2 $x 0 [expr {$y + 0.25}] $bias
        pin $name m2 [on_grid [expr {$x - 0.25}]] 0 [on_grid [expr {$x + 0.25}]] 1
    }
    foreach {name x y} [list inp $x_inp $y_inp inn $x_inn $y_inn \
            outn $x_outn [dict get $c_tr outn] outp $x_outp [dict get $c_tr outp] cmc $xc $y_cmc] {
        vline m2 $x [expr {$y - 0.25}] $H $bias
        pin $name m2 [on_grid [expr {$x - 0.25}]] [on_grid [expr {$H - 1}]] [on_grid [expr {$x + 0.25}]] [on_grid $H]
    }
}


# pielo_cmfb: common-mode feedback cell of the gm-C biquad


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

# a device strip at (x, y) up or down to its met2 track at y = track
proc cm_strip_to_track {x y track} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cm_via1 $x $y
    vline metal2 $x [expr {min($y, $track) - 0.16}] [expr {max($y, $track) + 0.16}] 0.32
    cm_via1 $x $track
}

# tap bar 0.5 um wide, contacted along its length up to met1
proc cm_tapbar {x1 y1 x2 y2 diff contact} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cx1 [expr {$x1 + 0.2}]; set cx2 [expr {$x2 - 0.2}]
        set cy1 [expr {($y1 + $y2) / 2.0 - 0.085}]; set cy2 [expr {$cy1 + 0.17}]
    } else {
        set cy1 [expr {$y1 + 0.2}]; set cy2 [expr {$y2 - 0.2}]
        set cx1 [expr {($x1 + $x2) / 2.0 - 0.085}]; set cx2 [expr {$cx1 + 0.17}]
    }
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect li $x1 $y1 $x2 $y2
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect metal1 $x1 $y1 $x2 $y2
}

# guard ring inside the outer box
proc cm_ring {x1 y1 x2 y2 diff contact} {
    cm_tapbar $x1 $y1 $x2 [expr {$y1 + 0.5}] $diff $contact
    cm_tapbar $x1 [expr {$y2 - 0.5}] $x2 $y2 $diff $contact
    cm_tapbar $x1 $y1 [expr {$x1 + 0.5}] $y2 $diff $contact
    cm_tapbar [expr {$x2 - 0.5}] $y1 $x2 $y2 $diff $contact
}

proc draw_pielo_cmfb {} {
    load pielo_cmfb

    set W 48.8
    set H 40.0

    # row heights
    set yTail 2.8
    set ySense 12.1
    set yPmos 28.3
    # track centres, the PMOS channel ones prefixed p
    set track [dict create \
        nbias 7.95 sa1 8.85 sa2 9.75 sb1 10.65 sb2 11.55 \
        vcm 17.25 outp 18.15 outn 19.05 cmx 19.95 cmc 20.85 \
        pcmx 24.05 pcmc 24.95 pxd 25.85 ppcas 26.75 psd 27.65]

    # column pitch of the NMOS rows
    set x0 6.0
    set pitch 2.4

    # pin trunks
    set xOutp 1.8
    set xOutn 3.3
    set xCmc 4.8
    set xNbias 34.2
    set xVcm 35.7
    set xPcas 37.2

    # supplies
    pin vss metal1 0 0 $W 2
    pin vdd metal1 0 [expr {$H - 2}] $W $H

    # NMOS guard ring, bottom side under the vss rail
    cm_ring 0.5 0.75 [expr {$W - 0.5}] 22.1 psd psc

    # tails: dummy, A1 A2 B1 B2 B2 B1 A2 A1, dummy
    set tails {
        dummy {}  xta1 sa1  xta2 sa2  xtb1 sb1  xtb2 sb2
        xtb2 sb2  xtb1 sb1  xta2 sa2  xta1 sa1  dummy {}
    }
    set i 0
    foreach {name drain} $tails {
        set x [expr {$x0 + $i * $pitch}]
        place sky130_fd_pr__nfet_01v8 ${name}_$i $x $yTail w 4 l 1 nf 1 guard 0 topc 1 botc 0
        if {$name eq "dummy"} {
            rect metal1 $x 2.0 [expr {$x + 1.58}] [expr {$yTail + 4.52}]
        } else {
            # source down to the rail
            rect metal1 [expr {$x + 0.03}] 2.0 [expr {$x + 0.26}] [expr {$yTail + 0.5}]
            # gate up to nbias
            rect metal1 [expr {$x + 0.31}] [expr {$yTail + 4.3}] [expr {$x + 1.0}] [dict get $track nbias]
            # drain up to its source track
            cm_strip_to_track [expr {$x + 1.435}] [expr {$yTail + 3.7}] [dict get $track $drain]
        }
        incr i
    }

    # sense pairs: dummy, A1 A2 A2 A1, B1 B2 B2 B1, dummy
    set sense {
        dummy {} {} {}
        xa1 sa1 outp cmx  xa2 sa2 vcm cmc  xa2 sa2 vcm cmc  xa1 sa1 outp cmx
        xb1 sb1 outn cmx  xb2 sb2 vcm cmc  xb2 sb2 vcm cmc  xb1 sb1 outn cmx
        dummy {} {} {}
    }
    set i 0
    foreach {name source gate drain} $sense {
        set x [expr {$x0 + $i * $pitch}]
        place sky130_fd_pr__nfet_01v8_lvt ${name}_s$i $x $ySense w 4 l 0.5 nf 1 guard 0 topc 1 botc 0
        if {$name eq "dummy"} {
            # tied to vss through the tail dummy below
            rect metal1 $x [expr {$ySense + 0.13}] [expr {$x + 1.08}] [expr {$ySense + 4.52}]
            set xm [expr {$x + 0.54}]
            cm_via1 $xm [expr {$ySense + 1.0}]
            vline metal2 $xm [expr {$yTail + 3.5}] [expr {$ySense + 1.16}] 0.32
            cm_via1 $xm [expr {$yTail + 3.66}]
        } else {
            # source down
            cm_strip_to_track [expr {$x + 0.145}] [expr {$ySense + 0.6}] [dict get $track $source]
            # drain up
            cm_strip_to_track [expr {$x + 0.935}] [expr {$ySense + 3.7}] [dict get $track $drain]
            # gate up on li, under the lower tracks
            set xg [expr {$x + 0.54}]
            set yt [dict get $track $gate]
            vline li $xg [expr {$ySense + 4.32}] [expr {$yt + 0.15}] 0.3
            cm_mcon $xg $yt
        }
        incr i
    }

    # lower channel tracks
    set xFirst [expr {$x0 + $pitch}]
    hline metal1 [expr {$xFirst + 0.31}] [expr {$xNbias + 0.25}] [dict get $track nbias] 0.5
    hline metal1 [expr {$xFirst - 0.2}] 31.3 [dict get $track sa1] 0.5
    hline metal1 [expr {$xFirst - 0.2}] 30.4 [dict get $track sa2] 0.5
    hline metal1 [expr {$xFirst - 0.2}] 33.3 [dict get $track sb1] 0.5
    hline metal1 [expr {$xFirst - 0.2}] 32.4 [dict get $track sb2] 0.5

    # upper channel tracks
    hline metal1 [expr {$xFirst + $pitch}] 40.0 [dict get $track vcm] 0.5
    hline metal1 [expr {$xOutp - 0.25}] [expr {$x0 + 9 * $pitch}] [dict get $track outp] 0.5
    hline metal1 [expr {$xOutn - 0.25}] [expr {$x0 + 9 * $pitch}] [dict get $track outn] 0.5
    hline metal1 [expr {$xFirst}] [expr {$x0 + 9 * $pitch}] [dict get $track cmx] 0.5
    hline metal1 [expr {$xCmc - 0.25}] [expr {$x0 + 9 * $pitch}] [dict get $track cmc] 0.5

    # degeneration resistors, each terminal on its own met2 line
    foreach {inst xr top bottom} {xra 30.425 sa2 sa1 xrb 32.425 sb2 sb1} {
        place sky130_fd_pr__res_high_po_0p35 $inst $xr 4.0 l 12.6 guard 0
        set xTop [expr {$xr + 0.175 - 0.45}]
        set xBottom [expr {$xr + 0.175 + 0.45}]
        rect metal1 [expr {$xTop - 0.2}] 19.35 [expr {$xr + 0.3}] 19.85
        cm_via1 $xTop 19.6
        rect metal1 [expr {$xr + 0.05}] 4.85 [expr {$xBottom + 0.2}] 5.35
        cm_via1 $xBottom 5.1
        set yt [dict get $track $top]
        vline metal2 $xTop [expr {$yt - 0.25}] 19.85 0.4
        cm_via1 $xTop $yt
        set yt [dict get $track $bottom]
        vline metal2 $xBottom 3.0 [expr {$yt + 0.25}] 0.4
        cm_via1 $xBottom $yt
    }

    # vcm MOS capacitor
    place sky130_fd_pr__nfet_01v8_lvt xcv 38.4 $yTail w 10 l 8 nf 1 guard 0 topc 1 botc 0
    rect metal1 38.43 2.0 38.66 [expr {$yTail + 0.5}]
    rect metal1 46.95 2.0 47.18 [expr {$yTail + 0.5}]
    rect metal1 39.0 [expr {$yTail + 10.3}] 40.0 [dict get $track vcm]

    # bottom pins, pcas joins its jumper on met2
    foreach {name x yt} [list nbias $xNbias [dict get $track nbias] vcm $xVcm [dict get $track vcm] \
                             pcas $xPcas [dict get $track ppcas]] {
        pin $name metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1
        vline metal2 $x 1 [expr {$yt + 0.25}] 0.5
        if {$name ne "pcas"} {
            cm_via1 $x $yt
        }
    }

    # PMOS guard ring, top side under the vdd rail
    rect nwell 9.12 22.72 24.68 38.98
    cm_ring 9.3 22.9 24.5 38.8 nsd nsc

    # PMOS row: XDC XDX XD XD XDX XDC, terminals as left strip, right strip, gate
    set pmos {
        sky130_fd_pr__pfet_01v8_lvt xdc_a 10.5 9.0 0.5  pcmc pxd ppcas
        sky130_fd_pr__pfet_01v8 xdx_a 12.7 6.7 0.35     vdd pcmx pcmx
        sky130_fd_pr__pfet_01v8 xd_a 14.9 6.5 0.35      psd pxd pcmc
        sky130_fd_pr__pfet_01v8 xd_b 17.1 6.5 0.35      pxd psd pcmc
        sky130_fd_pr__pfet_01v8 xdx_b 19.3 6.7 0.35     pcmx vdd pcmx
        sky130_fd_pr__pfet_01v8_lvt xdc_b 21.5 9.0 0.5  pxd pcmc ppcas
    }
    foreach {gen inst x w l left right gate} $pmos {
        place $gen $inst $x $yPmos w $w l $l nf 1 guard 0 topc 0 botc 1
        set xRight [expr {$l > 0.4 ? 1.115 : 0.965}]
        foreach net [list $left $right] dx [list 0.325 $xRight] {
            set xs [expr {$x + $dx}]
            if {$net eq "vdd"} {
                rect metal1 [expr {$xs - 0.115}] [expr {$yPmos + $w}] [expr {$xs + 0.115}] [expr {$H - 2}]
                continue
            }
            set yv [expr {$yPmos + 0.9}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
            cm_via1 $xs $yv
            set yt [dict get $track $net]
            vline metal2 $xs [expr {$yt - 0.16}] [expr {$yv + 0.16}] 0.32
            cm_via1 $xs $yt
        }
        set xg [expr {$x + ($l > 0.4 ? 0.72 : 0.645)}]
        set yt [dict get $track $gate]
        # the narrow gate pad alone is under the met1 minimum area
        rect metal1 [expr {$xg - 0.175}] [expr {$yPmos + 0.03}] [expr {$xg + 0.175}] [expr {$yPmos + 0.33}]
        vline li $xg [expr {$yt - 0.15}] [expr {$yPmos + 0.265}] 0.3
        cm_mcon $xg $yt
    }

    # PMOS channel tracks
    hline metal1 13.3 19.95 [dict get $track pcmx] 0.5
    hline metal1 10.5 22.95 [dict get $track pcmc] 0.5
    hline metal1 11.3 22.15 [dict get $track pxd] 0.5
    hline metal1 10.9 23.7 [dict get $track ppcas] 0.5
    hline metal1 14.9 23.7 [dict get $track psd] 0.5

    # cmx down to the sense drains along the XDX_b drain line
    vline metal2 19.625 [expr {[dict get $track cmx] - 0.16}] [dict get $track pcmx] 0.32
    cm_via1 19.625 [dict get $track cmx]

    # cmc and pcas out to their trunks
    hline metal2 [expr {$xCmc - 0.25}] 10.985 [dict get $track pcmc] 0.5
    cm_via1 23.45 [dict get $track ppcas]
    hline metal2 23.2 [expr {$xPcas + 0.25}] [dict get $track ppcas] 0.5

    # source resistor of XD, outside the nwell
    # laid flat to fit beside the nwell; rotate keeps the lower-left corner
    place sky130_fd_pr__res_high_po_5p73 xrsd 25.6 30.0 w 6 wmax 6 l 18.53 guard 0
    select cell xrsd
    rotate 90
    rect metal1 46.4 35.5 48.0 [expr {$H - 2}]
    cm_via1 23.45 [dict get $track psd]
    hline metal2 23.29 26.76 [dict get $track psd] 0.32
    vline metal2 26.6 [expr {[dict get $track psd] - 0.16}] 30.76 0.32
    cm_via1 26.6 30.6

    # degeneration MIMs over the resistors, the only met3 and met4 of the cell
    place sky130_fd_pr__cap_mim_m3_1 xcb 33.8 3.0 w 7 l 7
    place sky130_fd_pr__cap_mim_m3_1 xca 33.8 11.8 w 7 l 7

    # The bottom plate reaches its line through a met3 tab. The top plate goes
    # down through a met3 island, which must stay 1.34 um from any capm (capm.11).
    foreach {yPlate xBottom xTop} {3.0 33.05 32.15  11.8 31.05 30.15} {
        rect metal3 [expr {$xBottom - 0.25}] $yPlate 33.8 [expr {$yPlate + 0.8}]
        cm_via2 $xBottom [expr {$yPlate + 0.4}]
        set yIsland [expr {$yPlate + 5.0}]
        rect metal3 [expr {$xTop - 0.3}] $yIsland [expr {$xTop + 0.3}] [expr {$yIsland + 1.3}]
        cm_via2 $xTop [expr {$yIsland + 0.3}]
        cm_via3 $xTop [expr {$yIsland + 0.95}]
        rect metal4 [expr {$xTop - 0.3}] [expr {$yIsland + 0.65}] 34.4 [expr {$yIsland + 1.25}]
    }
    # sa1 line up to its tab, sb2 line down to its island
    vline metal2 31.05 3.0 12.45 0.4
    vline metal2 32.15 8.05 19.85 0.4

    # top pins
    foreach {name x yt} [list outp $xOutp [dict get $track outp] outn $xOutn [dict get $track outn] \
                             cmc $xCmc [dict get $track cmc]] {
        pin $name metal2 [expr {$x - 0.25}] [expr {$H - 1}] [expr {$x + 0.25}] $H
        vline metal2 $x [expr {$yt - 0.25}] [expr {$H - 1}] 0.5
        cm_via1 $x $yt
    }
}


# MIM capacitor arrays of the biquad (pielo_c1, pielo_c2)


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


# top assembly of the first biquad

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

proc draw_pielo_lp_bq1 {} {
    foreach cell {pielo_gm pielo_cmfb pielo_c1 pielo_c2} {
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

    load pielo_lp_bq1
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
        load pielo_lp_bq1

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
    lassign $size(pielo_c2) c2_width c2_height
    lassign $size(pielo_c1) c1_width c1_height
    set c2_x [expr {$row_end + 6.0 - $c2_width}]
    set c1_x [expr {$c2_x - $c1_width - 3.0}]
    place_cell pielo_c1 xc1 $c1_x $array_y
    place_cell pielo_c2 xc2 $c2_x $array_y

    # the arrays' facing vss strips joined low down; abutted full height they leave
    # a notch that met4.5a flags where C1 ends
    rect metal4 [expr {$c2_x - 3.5}] $array_y [expr {$c2_x + 0.5}] [expr {$array_y + 6.0}]
    foreach {cell origin p n} [list pielo_c1 $c1_x n1p n1n pielo_c2 $c2_x outp outn] {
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


# cells, then the biquad
draw_pielo_gm
draw_pielo_cmfb
draw_caparray pielo_c1 14.92 4
draw_caparray pielo_c2 20.53 8
draw_pielo_lp_bq1

load pielo_lp_bq1
select top cell
gds write pielo_lp_bq1.gds
quit -noprompt
