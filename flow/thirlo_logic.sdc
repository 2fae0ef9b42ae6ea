current_design thirlo_logic

# fast mode, the binding one; every register takes the falling edge
set period 250.0
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# PH1 and PH2 change after the rising edge of CLK: earliest at the fast
# corner, latest at the slow one. Measured on the schematic (ring 1
# extracted) in the fast-mode channel runs of the CI run of commit e030ff8,
# at vdd/2 on CLK and the ports, in ns (python3 -m thirlo.flow ports on
# that run's build/signoff/thirlo/spec):
#   corner  PH1 first, last  PH2 first, last  CLKA rise  CLKA fall
#   tt      4.825, 4.877     0.775, 2.055     0.487      1.825
#   slow    5.928, 6.022     1.344, 2.837     0.788      2.386
#   fast    4.484, 4.516     0.525, 1.688     0.344      1.590
# The first-stage runs of the same CI run, whose 16 samples step CLKA past
# every ring 1 boundary, give PH1 4.338 to 4.389 ns after CLKA at tt, 5.142
# to 5.235 at the slow corner and 4.142 to 4.172 at the fast one.
set ph1_early 4.48
set ph1_late 6.03
set ph2_early 0.52
set ph2_late 2.84
set_input_delay -clock clk -min $ph1_early [get_ports {ph1[*]}]
set_input_delay -clock clk -max $ph1_late [get_ports {ph1[*]}]
set_input_delay -clock clk -min $ph2_early [get_ports {ph2[*]}]
set_input_delay -clock clk -max $ph2_late [get_ports {ph2[*]}]

# RST_N rises away from the falling edges that the registers take, from
# 10 ns after one to a quarter period before the next; the channel bench
# releases it 50 ns after one
set_input_delay -clock clk -clock_fall -min 10.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -max [expr {0.75 * $period}] [get_ports rst_n]

# DITHER must be at the sampler's latch when the next CLKA pulse opens
# (fast corner above), and must not move until it closes (slow corner)
set clka_early 0.34
set clka_closed 2.39
set_output_delay -clock clk -max [expr {-$clka_early}] [get_ports dither]
set_output_delay -clock clk -min [expr {-$clka_closed}] [get_ports dither]

# CODE and OVR are read on the rising edge of CLK, with a fifth of the period
# left outside
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {code[*] ovr}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] ovr}]
