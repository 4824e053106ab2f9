# pielo_gm: degenerated transconductor of the gm-C biquad, drawn from the kit's generators
# Sourced after draw.tcl; draw_pielo_gm draws the cell.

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

# four met2 tracks over a row of width w centred on y, two near each edge; on a row narrower
# than the unit's the inner two close in
proc gm_tracks {y w names} {
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set inner [expr {min(2.0, $w / 2.0 - 0.45)}]
    lassign $names a b c d
    return [dict create $a [expr {$bottom + 0.8}] $b [expr {$bottom + $inner}] \
        $c [expr {$top - $inner}] $d [expr {$top - 0.8}]]
}

# pielo_gm's sizes: finger width and length of each row, the ladder's series strips (R3 R2 R1
# R0 RB) and branch strips (G2 G1 G0), the switches' finger widths and RS's length
set pielo_gm_sizes {
    tail_w 11 tail_l 1
    pair_w 6 pair_l 0.5
    ncas_w 6 ncas_l 0.5
    pcas_w 6.6 pcas_l 0.5
    load_w 9.9 load_l 0.35
    ladder {16.70 4.66 1.86 0.52 15.76}
    branch {5.02 10.49 10.80}
    switch_w 5
    branch_switch_w 5
    rs_l 5.45
}

# Draws the gm cell name from pielo_gm's sizes with those in changes put over them. No row is
# lower than pielo_gm's, so a narrower cell keeps its frame and pins, and a wider one grows
# upwards from the switch row.
proc draw_pielo_gm {{name pielo_gm} {changes {}}} {
    set unit $::pielo_gm_sizes
    set sizes [dict merge $unit $changes]
    dict for {key value} $sizes {
        set $key $value
    }
    foreach key {tail_w pair_w ncas_w pcas_w load_w rs_l} {
        set slot($key) [expr {max([dict get $sizes $key], [dict get $unit $key])}]
    }
    foreach key {ladder branch} {
        set longest($key) [tcl::mathfunc::max {*}[dict get $sizes $key]]
        set slot($key) [expr {max($longest($key), [tcl::mathfunc::max {*}[dict get $unit $key]])}]
    }

    load $name

    # frame
    set W 56.0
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

    # row heights, bottom to top, each row centred in its slot
    set y_sw 5.7
    set y_branch 10.0
    set y_branch_top [expr {$y_branch + $slot(branch) + 4.16}]
    set y_lad [expr {$y_branch_top + 0.27}]
    set y_tstrip [expr {$y_lad + $slot(ladder) + 5.55}]
    set y_t [expr {$y_tstrip + 1.45 + $slot(tail_w) / 2.0}]
    set y_m [expr {$y_t + ($slot(tail_w) + $slot(pair_w)) / 2.0 + 1.3}]
    set y_k [expr {$y_m + ($slot(pair_w) + $slot(ncas_w)) / 2.0 + 3.2}]
    set y_pring [expr {$y_k + $slot(ncas_w) / 2.0 + 1.15}]
    set y_nwell_lo [expr {$y_pring + 1.25}]
    set y_nring_lo [expr {$y_pring + 1.9}]
    set y_c [expr {$y_nring_lo + 1.25 + $slot(pcas_w) / 2.0}]
    set y_p [expr {$y_c + ($slot(pcas_w) + $slot(load_w)) / 2.0 + 1.25}]
    set y_nring_hi [expr {$y_p + $slot(load_w) / 2.0 + 1.6}]
    set y_nwell_hi [expr {$y_nring_hi + 0.65}]
    set y_rs [expr {$y_nring_hi + 1.95}]
    set H [expr {$y_rs + $slot(rs_l) + 6.75}]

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
    set tr [dict create vss [expr {$y_t - $tail_w / 2.0 + 0.8}] s1 [expr {$y_t - 0.8}] s2 [expr {$y_t + 0.4}]]
    set xs [gm_pair $gen xt $xc $y_t 2.0 $pat $tail_w $tail_l {A {s1 vss} B {s2 vss}} $tr -1 $ring $ringr]
    set y_nbias [gm_gatebar $gen $xs $pat $tail_l $y_t $tail_w 1]
    lassign [gm_span $xs $tail_l] x1 x2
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
    set tr [gm_tracks $y_m $pair_w {s1 s2 d1 d2}]
    set xs [gm_pair $gen xm $xc $y_m 1.5 $pat $pair_w $pair_l {A {d1 s1} B {d2 s2}} $tr -1 $ring $ringr]
    # substrate taps at the row ends keep the pair within latch-up reach of a tap;
    # the dummy ties cross them, which ties them to the ring
    set half [expr {$pair_w / 2.0}]
    foreach x [list [expr {[lindex $xs 0] - 1.4}] [expr {[lindex $xs end] + 1.4}]] {
        gm_tap p [expr {$x - 0.25}] [expr {$y_m - $half}] [expr {$x + 0.25}] [expr {$y_m + $half}] 0
    }
    set y_inn [expr {$y_m + $half + 1.0}]
    set y_inp [expr {$y_m + $half + 1.9}]
    lassign [gm_pad $gen $pair_l] gap hw
    set i 0
    foreach x $xs {
        set role [string index $pat $i]
        if {$role ne "D"} {
            set yg [expr {$role eq "A" ? $y_inp : $y_inn}]
            rect m1 [expr {$x - $hw}] [expr {$y_m + $half + $gap}] [expr {$x + $hw}] [expr {$yg + 0.2}]
            gm_via1 $x $yg
        }
        incr i
    }
    lassign [gm_span $xs $pair_l] x1 x2
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {s1 s2 d1 d2} $track
    hline m2 [expr {$x_inp - 0.25}] $x2 $y_inp $bias
    hline m2 $x1 [expr {$x_inn + 0.25}] $y_inn $bias
    set m_tr $tr

    # NMOS cascodes K1/K2
    set pat DABBAD
    set tr [gm_tracks $y_k $ncas_w {d1 d2 outn outp}]
    set xs [gm_pair $gen xk $xc $y_k 1.5 $pat $ncas_w $ncas_l {A {outn d1} B {outp d2}} $tr 1 $ring $ringr]
    set y_ncas [gm_gatebar $gen $xs $pat $ncas_l $y_k $ncas_w -1]
    lassign [gm_span $xs $ncas_l] x1 x2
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
    set bottom [expr {$y_c - $pcas_w / 2.0}]
    set top [expr {$y_c + $pcas_w / 2.0}]
    set tr [dict create outn [expr {$bottom + 0.8}] outp [expr {$bottom + 2.0}] \
        x1 [expr {$top - 2.4}] x2 [expr {$top - 1.2}]]
    set xs [gm_pair $gen xc $xc $y_c 1.5 $pat $pcas_w $pcas_l {A {outn x1} B {outp x2}} $tr 1 $ring $ringr]
    set y_pcas [gm_gatebar $gen $xs $pat $pcas_l $y_c $pcas_w -1]
    lassign [gm_span $xs $pcas_l] x1 x2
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
    set bottom [expr {$y_p - $load_w / 2.0}]
    set top [expr {$y_p + $load_w / 2.0}]
    set tr [dict create x1 [expr {$bottom + 0.85}] x2 [expr {$bottom + 2.05}] \
        sp1 [expr {$top - 2.05}] sp2 [expr {$top - 0.85}]]
    set xs [gm_pair $gen xp $xc $y_p 1.4 $pat $load_w $load_l {A {x1 sp1} B {x2 sp2}} $tr -1 $ring $ringr]
    set y_cmc [gm_gatebar $gen $xs $pat $load_l $y_p $load_w 1]
    lassign [gm_span $xs $load_l] x1 x2
    gm_halves $tr $x1 $x2 [expr {$xl - 0.2}] [expr {$xr + 0.2}] {x1 x2 sp1 sp2} $track
    hline m2 $x1 $x2 $y_cmc $bias
    set p_tr $tr

    # source resistors RS1/RS2 side by side, vdd at the top
    set x_rs1 [expr {$xc - 0.75 - 6}]
    set x_rs2 [expr {$xc + 0.75}]
    set top [gm_res xrs1 $x_rs1 $y_rs $rs_l]
    gm_res xrs2 $x_rs2 $y_rs $rs_l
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

    # trim ladder: the series strips in one row between dummies as long as the longest, s1 at
    # R3's foot and s2 at RB's head
    set names {xdl xr3 xr2 xr1 xr0 xrb xdr}
    set lens [concat $longest(ladder) $ladder $longest(ladder)]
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
    lassign $branch g2_l g1_l g0_l
    set branch_lens [list $longest(branch) $g2_l $g1_l $g0_l $g0_l $longest(branch)]
    set bxs [list [expr {$g4 - 1.35}]]
    for {set k 0} {$k < 5} {incr k} {
        lappend bxs [expr {$g4 + 1.05 + $k * 2.4}]
    }
    set bfoot {}
    foreach bname $branch_names x $bxs l $branch_lens {
        set y [expr {$y_branch_top - $l - 4.16}]
        gm_res $bname $x $y $l $narrow 0.69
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
    set y_a [expr {$y_sw + 1.2}]
    set y_b [expr {$y_sw - 1.2}]
    set sd [gm_sd 0.15]
    lassign [gm_pad $gen 0.15] gap hw
    set inner [expr {$y_sw - $switch_w / 2.0 - $gap}]
    set sw {t3 s1 r2 t2 r2 r1 t1 r1 r0 t0 r0 rb}
    set k 0
    foreach {gate a b} $sw {
        set sc [expr {$xc + ($k - 2) * $pitch}]
        set xs [gm_row $gen xs${gate}_ $sc $y_sw 1.1 ABBA $switch_w 0.15]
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
    set inner [expr {$y_sw - $branch_switch_w / 2.0 - $gap}]
    set branch_switches [list t2 [expr {[lindex $bc 1] + 0.255}] AA [lindex $bc 1] [lindex $bfoot 1] 0.6 \
        t1 [lindex $bc 2] A [lindex $bc 2] [lindex $bfoot 2] 1.4 \
        t0 [lindex $bc 4] A [lindex $bc 4] $b_top 2.2]
    set s2_left {}
    set s2_right {}
    foreach {gate sc pattern drop y_drop y_bridge} $branch_switches {
        set xs [gm_row $gen xsg${gate}_ $sc $y_sw 1.1 $pattern $branch_switch_w 0.15]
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
    foreach {pname x y} [list pcas $x_pcas $y_pcas nbias $x_nbias $y_nbias ncas $x_ncas $y_ncas] {
        vline m2 $x 0 [expr {$y + 0.25}] $bias
        pin $pname m2 [on_grid [expr {$x - 0.25}]] 0 [on_grid [expr {$x + 0.25}]] 1
    }
    foreach {pname x y} [list inp $x_inp $y_inp inn $x_inn $y_inn \
            outn $x_outn [dict get $c_tr outn] outp $x_outp [dict get $c_tr outp] cmc $xc $y_cmc] {
        vline m2 $x [expr {$y - 0.25}] $H $bias
        pin $pname m2 [on_grid [expr {$x - 0.25}]] [on_grid [expr {$H - 1}]] [on_grid [expr {$x + 0.25}]] [on_grid $H]
    }
}
