# ---------------------------------------------------------------------------
# figures.tcl          timing, area and power of the routed logic
# ---------------------------------------------------------------------------
# Run by flow/run.sh in one openroad session for each corner, with that
# corner's Liberty alone loaded, as sign-off times one corner at a time:
#   FIG_CORNER  slow, fast or typical     FIG_LIBS   its Liberty files
#   FIG_ODB     6_final.odb               FIG_SPEF   6_final.spef (OpenRCX)
#   FIG_SDC     flow/kinphase.sdc         FIG_OUT    folder for the reports
# It prints "name = value" lines that run.sh turns into the bench's figures,
# and writes the worst paths to FIG_OUT/CORNER.timing.rpt.

set corner $::env(FIG_CORNER)
set out    $::env(FIG_OUT)
foreach lib $::env(FIG_LIBS) {
    read_liberty $lib
}
read_db   $::env(FIG_ODB)
read_spef $::env(FIG_SPEF)
set ::clock_tree_built 1
source $::env(FIG_SDC)
sta::set_recovery_removal_checks_enabled 1

# The derate as the timer holds it, from the constraints written back.
write_sdc -no_timestamp $out/$corner.sdc
set early ""
set late  ""
set sdc [open $out/$corner.sdc]
foreach line [split [read $sdc] "\n"] {
    if {[regexp {^set_timing_derate\s+(.*)$} $line -> rest]} {
        if {[regexp {\-early\s+([0-9.]+)} $rest -> value]} { set early $value }
        if {[regexp {\-late\s+([0-9.]+)} $rest -> value]}  { set late $value }
    }
}
close $sdc

set report $out/$corner.timing.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 2 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 2 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# worst slack in the Liberty's unit, ps
puts "${corner}_setup_slack_ps = [sta::format_time [sta::worst_slack_cmd max] 2]"
puts "${corner}_hold_slack_ps = [sta::format_time [sta::worst_slack_cmd min] 2]"
if {$early ne "" && $late ne ""} {
    set pct [expr {min(100.0 * (1.0 - $early), 100.0 * ($late - 1.0))}]
    puts "${corner}_derate_pct = [format %.2f $pct]"
}

if {$corner eq "typical"} {
    # Cells of the logic: every instance but fillers, decaps, tap and end
    # cells.
    set count 0
    set area 0.0
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} continue
        if {[string match {FILLER*} [$master getName]] || [string match {DECAP*} [$master getName]] ||
            [string match {TAPCELL*} [$master getName]]} continue
        incr count
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    }
    puts "cells = $count"
    puts "cell_area_um2 = [format %.2f $area]"
    set core [$block getCoreArea]
    puts "core_area_um2 = [format %.2f [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]]"
    report_power -digits 6 > $out/typical.power.rpt
    # total power of the whole design, W, from the report's Total line
    set rpt [open $out/typical.power.rpt]
    foreach line [split [read $rpt] "\n"] {
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} {
            puts "power_mw = [format %.4f [expr {$total * 1e3}]]"
        }
    }
    close $rpt
}
