# One timing corner of the routed trim_search, with the kit's own RC rules

foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RC_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# The SDC carries the same derates, but we set them here as well so that the
# figures do not depend on what the flow wrote back.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
