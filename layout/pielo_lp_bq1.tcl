# pielo_lp_bq1: the first low-pass biquad, drawn from the kit's device generators
# Run by 'make layout' in build/layout; writes pielo_lp_bq1.gds there.

set here [file dirname [file normalize [info script]]]
foreach part {draw pielo_gm pielo_cmfb caparray biquad} {
    source [file join $here $part.tcl]
}

# cells, then the biquad; node capacitors 1.83 pF and 6.87 pF a side (spice/pielo_lp_bq1.spice)
draw_pielo_gm
draw_pielo_cmfb
draw_caparray pielo_c1 14.92 4
draw_caparray pielo_c2 20.53 8
draw_biquad pielo_lp_bq1 pielo_c1 pielo_c2

load pielo_lp_bq1
select top cell
gds write pielo_lp_bq1.gds
quit -noprompt
