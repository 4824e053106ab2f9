# pielo_cmfb_lean: pielo_cmfb with light sense devices, on the all-pass output
# Sourced after draw.tcl and pielo_cmfb.tcl; draw_pielo_cmfb_lean draws the cell.

proc draw_pielo_cmfb_lean {} {
    draw_pielo_cmfb pielo_cmfb_lean {
        sense_w 2
        sense_l 0.25
    }
}
