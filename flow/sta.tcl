# ============================================================================
# sta.tcl    slack of the routed sequencer at one corner
# ============================================================================

foreach name {LIBERTY DATABASE SDC SPEF REPORT} {
    if {![info exists ::env(STA_$name)]} {
        puts stderr "error: STA_$name is not set"
        exit 1
    }
}

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_DATABASE)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# set again here, so that the figures never rest on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set report $::env(STA_REPORT)
report_parasitic_annotation -report_unannotated                      >  $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> $report
