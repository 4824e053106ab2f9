# pielo_gm_lean: pielo_gm with a lean input pair, for the all-pass cells fed from its output
# Sourced after draw.tcl and pielo_gm.tcl; draw_pielo_gm_lean draws the cell.

# The narrower pair sits centred in pielo_gm's row, so the frame and every pin stay put.
proc draw_pielo_gm_lean {} {
    # M1 and M2 are 25.2 over pielo_gm's six fingers
    draw_pielo_gm pielo_gm_lean {
        pair_w 4.2
        pair_l 0.35
    }
}
