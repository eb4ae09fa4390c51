# kalora_logic: 50 MHz from the digital core's clock
source /opt/signoff/sdc.tcl

create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# D and RST_N come from registers of the core on the 1.2 V rail.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Each select line drives one level shifter input: the gates of a 2/0.45 um
# hv nMOS (4.2 fF) and of an inverter of 0.74 and 1.12/0.13 um lv devices
# (4.0 fF), with about 2.8 fF of overlap, 11 fF in all. We round up to 20 fF
# to cover about 50 um of wire to the shifter row.
set_load 0.020 [all_outputs]

# Budgets count from the mean clock arrival at our registers once the tree is
# built (a reference pin), and from the clock port before it.
set outside [at_mean_arrival CLK]
set inputs [get_ports {D[*] RST_N}]
set outputs [all_outputs]

# The core keeps half the period to launch D and route it across. The
# earliest change is the fast corner's clock-to-Q of a core register
# (0.13 ns), with no wire.
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# The selects leave half the period to the level shifters (4.3 ns at
# slow_hot into a row line) before the next edge. There is no capturing
# register, so no hold budget.
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
