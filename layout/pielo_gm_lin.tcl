# pielo_gm_lin: pielo_gm at 1.3 times its devices and 1.18 times its degeneration, for the
# all-pass's input and integrator
# Sourced after draw.tcl and pielo_gm.tcl; draw_pielo_gm_lin draws the cell.

# The wider rows and longer strips make the cell 17.2 um taller than pielo_gm, with the same
# width and every pin at the same x.
proc draw_pielo_gm_lin {} {
    # Each row's finger is its W over pielo_gm's finger count (T 57.2/4, M 46.8/6, K 15.6/2,
    # C 68.64/8, P 51.48/4). Every switch finger is 4.24, SG0's and SG1's width, so S3 to S0
    # draw 16.96 for 16.95 and SG2 8.48 for 8.47, well within LVS's 1%.
    draw_pielo_gm pielo_gm_lin {
        tail_w 14.3
        pair_w 7.8
        ncas_w 7.8
        pcas_w 8.58
        load_w 12.87
        ladder {19.94 5.73 2.43 0.85 18.83}
        branch {6.12 12.58 12.94}
        switch_w 4.24
        branch_switch_w 4.24
        rs_l 3.90
    }
}
