# pielo_lp_bq2: the second low-pass biquad, drawn from the first biquad's cells
# Run by 'make layout' in build/layout; writes pielo_lp_bq2.gds there.

set here [file dirname [file normalize [info script]]]
foreach part {draw pielo_gm pielo_cmfb caparray biquad} {
    source [file join $here $part.tcl]
}

# cells, then the biquad; node capacitors 4.88 pF and 2.24 pF a side, less the extracted wiring
# (spice/pielo_lp_bq2.spice)
draw_pielo_gm
draw_pielo_cmfb
draw_caparray pielo_bq2_c1 24.16 4
draw_caparray pielo_bq2_c2 23.08 2
draw_biquad pielo_lp_bq2 pielo_bq2_c1 pielo_bq2_c2

load pielo_lp_bq2
select top cell
gds write pielo_lp_bq2.gds
quit -noprompt
