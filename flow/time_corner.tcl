# ---------------------------------------------------------------------------
# time_corner.tcl  Timing of the routed timer at one corner
# ---------------------------------------------------------------------------

foreach name {CINDR_ODB CINDR_LIB CINDR_RCX CINDR_SDC CINDR_OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "time_corner.tcl: $name is not set"
    exit 1
  }
}
set out $::env(CINDR_OUT)

# Design and one Liberty corner
read_db $::env(CINDR_ODB)
read_liberty $::env(CINDR_LIB)
read_sdc $::env(CINDR_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again so that the figures
# never depend on it.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CINDR_RCX)
write_spef $out.spef
read_spef $out.spef

# Reports
# The report is renamed only once complete, so that a crash leaves none.
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 > $out.rpt.part
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 >> $out.rpt.part
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out.rpt.part
report_worst_slack -max -digits 4 >> $out.rpt.part
report_worst_slack -min -digits 4 >> $out.rpt.part
file rename -force $out.rpt.part $out.rpt
