set results $::env(SUBPIX_RESULTS)
set out $::env(SUBPIX_OUT)
set corner $::env(SUBPIX_CORNER)

read_liberty $::env(SUBPIX_LIB)
read_verilog $results/6_final.v
link_design subpix_seq
read_spef $results/6_final.spef

# rst_n is asynchronous: its release is timed by recovery and removal
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(SUBPIX_SDC)

# reports counted by subpix/flow_bench.py; sta::max_fanout_violation_count crashes this
# OpenSTA build, so the violators are listed instead
check_setup -verbose > $out/${corner}_check_setup.rpt
report_check_types -max_slew -violators > $out/${corner}_slew.rpt
report_check_types -max_capacitance -violators > $out/${corner}_capacitance.rpt
report_check_types -max_fanout -violators > $out/${corner}_fanout.rpt
report_checks -path_delay max -digits 4 > $out/${corner}_setup.rpt
report_checks -path_delay min -digits 4 > $out/${corner}_hold.rpt

# activity for the power figure: clock at its SDC period, every other input toggling
# once in ten cycles, propagated through the logic
set_power_activity -input -activity 0.1
report_power -digits 6 > $out/${corner}_power.rpt

puts "subpix_flow corner=$corner setup_ns=[format %.4f [worst_slack -max]] hold_ns=[format %.4f [worst_slack -min]]"
