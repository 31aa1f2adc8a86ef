set corner $::env(HALL_CORNER)
foreach lib $::env(HALL_LIBS) { read_liberty $lib }
read_db $::env(HALL_ODB)
read_spef $::env(HALL_SPEF)
source $::env(HALL_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# every endpoint constrained, every input and output delayed
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    error "check_setup at $corner: $problems"
}

foreach {check delay worst} {setup max -max hold min -min} {
    sta::redirect_file_begin [file join $::env(HALL_OUT) ${corner}_${check}.rpt]
    puts "corner = $corner"
    puts "liberty = $::env(HALL_LIBS)"
    puts "spef = $::env(HALL_SPEF)"
    report_units
    puts "worst_slack = [format %.4f [worst_slack $worst]]"
    report_checks -path_delay $delay -group_path_count 1 -format full_clock_expanded -digits 4
    sta::redirect_file_end
}
