# Worst setup and hold slack of the routed opal_ctrl, one corner a session
set results $::env(RESULTS)
read_lef $::env(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
read_lef $::env(PLATFORM_DIR)/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the SDC's derate must reach this session
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
