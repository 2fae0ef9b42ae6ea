# power of the routed logic at the typical corner, from the activity of a
# gate-level channel replay; python3 -m thirlo.flow power sets FLOW_RESULTS,
# ACTIVITY, PERIOD and PLATFORM_DIR
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
# the mode's own clock
create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_vcd -scope replay/logic_core $::env(ACTIVITY)
report_power
report_activity_annotation
