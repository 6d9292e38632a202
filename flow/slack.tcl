# ==============================================================================
# slack.tcl    Routed decoder timed at one corner
# ==============================================================================

foreach name {CORNER LIBERTY DESIGN_ODB DESIGN_SPEF SDC REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "slack.tcl: $name is not set"
        exit 2
    }
}
foreach name {LIBERTY DESIGN_ODB DESIGN_SPEF SDC} {
    if {![file readable $::env($name)]} {
        puts stderr "slack.tcl: cannot read $::env($name)"
        exit 2
    }
}

# ------------------------------------------------------------------------------
# Design, one Liberty view and parasitics
# ------------------------------------------------------------------------------
# Both corners read the flow's one extraction, made with the platform's
# nominal RC rules, because the stock flow extracts at one RC corner only.

read_liberty $::env(LIBERTY)
read_db      $::env(DESIGN_ODB)
read_sdc     $::env(SDC)
read_spef    $::env(DESIGN_SPEF)

# ------------------------------------------------------------------------------
# Endpoint slacks
# ------------------------------------------------------------------------------
# Every endpoint is listed, so that the reader can tell a timed output from
# one that the constraints missed.

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty [file tail $::env(LIBERTY)]"
close $report
foreach {check delay} {setup max hold min} {
    set report [open $::env(REPORT) a]
    puts $report "check $check"
    close $report
    report_checks -path_delay $delay -format end -digits 4 \
        -group_path_count 1000 -endpoint_path_count 1 >> $::env(REPORT)
}

report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
