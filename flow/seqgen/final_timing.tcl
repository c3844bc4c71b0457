set corners {slow fast}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# libraries and design
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one SPEF at nominal RC, so both corners read the same file.
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# paths
set paths $reports/seqgen_paths.rpt
file delete -force $paths
foreach corner $corners {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $paths
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $paths
}

# antennas
set antennas [check_antennas -report_file $reports/seqgen_antennas.rpt]

# summary
# It is written last and renamed into place, so a run that stops early leaves none.
set lines {}
foreach corner $corners {
  foreach {check side} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $corner $side] * 1e9}]
    lappend lines [format "%s %s %.4f" $check $corner $slack]
  }
}
lappend lines "antenna $antennas"

set summary $reports/seqgen_final.rpt
set stream [open $summary.partial w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $summary.partial $summary
