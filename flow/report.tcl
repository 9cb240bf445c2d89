# CORNERS
define_corners slow fast typical
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SELECT_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [get_clocks clk_fs]

# TIMING
foreach corner {slow fast} {
  puts "setup_slack_$corner = [worst_slack -max -corner $corner]"
  puts "hold_slack_$corner = [worst_slack -min -corner $corner]"
}
report_checks -path_delay max -corner slow -to [get_ports load] -digits 3
report_checks -path_delay min -corner fast -to [get_ports load] -digits 3
report_checks -path_delay max -corner slow -to [get_ports {sel_i[*] sel_q[*] sign_i sign_q}] -digits 3
report_checks -path_delay min -corner fast -digits 3
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set checks [sta::redirect_string_end]
puts $checks
puts "electrical_violations = [regexp -all {\(VIOLATED\)} $checks]"

# ROUTING
# Violations left by the detailed router, and antenna violations on the routed nets.
set drc_report [open $::env(DRC_REPORT)]
set route_violations [regexp -all -line {^\s*violation type:} [read $drc_report]]
close $drc_report
set antenna_nets [check_antennas]
puts "drc_violations = $route_violations"
puts "antenna_nets = $antenna_nets"
puts "route_violations = [expr $route_violations + $antenna_nets]"

# POWER
# lo_tx270 is only a reference for the output windows, so it goes before activities are set.
# Each word bit toggles with a probability of one half at each clk_fs edge, as random words
# do, and OpenSTA carries that activity through the logic.
delete_clock [get_clocks lo_tx270]
set_power_activity -input -activity 0.5 -clock clk_fs
set_power_activity -input_ports reset_n -activity 0
report_power -corner typical -digits 5
puts "power_mw = [expr 1e3 * [lindex [sta::design_power [sta::find_scene typical]] 3]]"
