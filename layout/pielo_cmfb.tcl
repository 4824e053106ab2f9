# pielo_cmfb: common-mode feedback cell of the gm-C biquad
# Sourced after draw.tcl; draw_pielo_cmfb draws the cell.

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

# pielo_cmfb's sense devices: finger width and length
set pielo_cmfb_sizes {sense_w 4 sense_l 0.5}

# Draws the CMFB cell name from pielo_cmfb's sizes with those in changes put over them; the
# frame and every other row stay as they are.
proc draw_pielo_cmfb {{name pielo_cmfb} {changes {}}} {
    set sizes [dict merge $::pielo_cmfb_sizes $changes]
    set sense_w [dict get $sizes sense_w]
    set sense_l [dict get $sizes sense_l]

    load $name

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
    foreach {inst drain} $tails {
        set x [expr {$x0 + $i * $pitch}]
        place sky130_fd_pr__nfet_01v8 ${inst}_$i $x $yTail w 4 l 1 nf 1 guard 0 topc 1 botc 0
        if {$inst eq "dummy"} {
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
    # strip and gate centres from the device's left edge
    set xSource 0.145
    set xGate [expr {0.29 + $sense_l / 2.0}]
    set xDrain [expr {0.435 + $sense_l}]
    set i 0
    foreach {inst source gate drain} $sense {
        set x [expr {$x0 + $i * $pitch}]
        place sky130_fd_pr__nfet_01v8_lvt ${inst}_s$i $x $ySense w $sense_w l $sense_l nf 1 guard 0 topc 1 botc 0
        if {$inst eq "dummy"} {
            # tied to vss through the tail dummy below
            rect metal1 $x [expr {$ySense + 0.13}] [expr {$x + $xDrain + 0.145}] [expr {$ySense + $sense_w + 0.52}]
            set xm [expr {$x + $xGate}]
            cm_via1 $xm [expr {$ySense + 1.0}]
            vline metal2 $xm [expr {$yTail + 3.5}] [expr {$ySense + 1.16}] 0.32
            cm_via1 $xm [expr {$yTail + 3.66}]
        } else {
            # source down
            cm_strip_to_track [expr {$x + $xSource}] [expr {$ySense + 0.6}] [dict get $track $source]
            # drain up
            cm_strip_to_track [expr {$x + $xDrain}] [expr {$ySense + $sense_w - 0.3}] [dict get $track $drain]
            # gate up on li, under the lower tracks
            set xg [expr {$x + $xGate}]
            set yt [dict get $track $gate]
            vline li $xg [expr {$ySense + $sense_w + 0.32}] [expr {$yt + 0.15}] 0.3
            # a short gate's pad is under the met1 minimum area, so it grows upwards
            set pad [expr {max($sense_l - 0.04, 0.29)}]
            set grow [expr {0.09 / $pad - 0.23}]
            if {$grow > 0} {
                set yPad [expr {$ySense + $sense_w + 0.29}]
                rect metal1 [expr {$xg - $pad / 2.0}] $yPad [expr {$xg + $pad / 2.0}] [expr {$yPad + 0.23 + $grow}]
            }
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
    foreach {pname x yt} [list nbias $xNbias [dict get $track nbias] vcm $xVcm [dict get $track vcm] \
                             pcas $xPcas [dict get $track ppcas]] {
        pin $pname metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1
        vline metal2 $x 1 [expr {$yt + 0.25}] 0.5
        if {$pname ne "pcas"} {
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
    foreach {pname x yt} [list outp $xOutp [dict get $track outp] outn $xOutn [dict get $track outn] \
                             cmc $xCmc [dict get $track cmc]] {
        pin $pname metal2 [expr {$x - 0.25}] [expr {$H - 1}] [expr {$x + 0.25}] $H
        vline metal2 $x [expr {$yt - 0.25}] [expr {$H - 1}] 0.5
        cm_via1 $x $yt
    }
}
