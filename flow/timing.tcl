# The flow extracts one set of parasitics, with the platform's rules, so both corners read the
# same SPEF. The 5% early and late derates come with the SDC.
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)
set_propagated_clock [all_clocks]

if { $::env(SEQUENCER_TASK) == "power" } {
  report_power -digits 6
  exit
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# ANTENNAS
if { [info exists ::env(SEQUENCER_ANTENNA_REPORT)] } {
  check_antennas -report_file $::env(SEQUENCER_ANTENNA_REPORT)
}

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
