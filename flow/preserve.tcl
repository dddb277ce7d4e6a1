# Keep the explicit kit cells

# Mark the cells and every signal net on them dont_touch, so that no step
# resizes, clones or buffers them. CLK and QC then keep exactly the loads that
# the RTL gives them (DR-9, DR-10).
set pattern {^(u_pd_inv|u_set|u_rst|u_latch_q|u_latch_qn|u_cks_gate|u_pclk_gate|u_cks_inv|g_iso\\?\[[0-9]+\\?\]\.u_iso)$}
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![regexp $pattern [$inst getName]]} {
        continue
    }
    $inst setDoNotTouch 1
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
            $net setDoNotTouch 1
        }
    }
    incr kept
}
puts "preserve.tcl: $kept cells dont_touch"
if {$kept != 24} {
    error "preserve.tcl: expected 24 explicit kit cells, found $kept"
}
