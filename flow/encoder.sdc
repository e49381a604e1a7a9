# ------------------------------------------------------------------------------
# encoder.sdc  timing constraints of the output encoder
# ------------------------------------------------------------------------------
set clock_period 3.125

create_clock -name clk -period $clock_period [get_ports clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Thermometer inputs
# ------------------------------------------------------------------------------
# Arrival of t after the rising clk edge at the quantizer's t pins, each loaded
# by 3 fF of encoder pin and 10 fF of wire. make tarrival on commit b389234,
# run folder build/signoff/tarrival.sim.tarrival/spec/tarrival/CORNER:
#
#   corner      earliest  latest   slowest 20-80%
#   tt          0.558     0.566    0.070
#   slow_hot    0.892     0.897    0.115
#   slow_cold   0.902     0.926    0.106
#   fast_cold   0.376     0.379    0.047
#
# The delays take the earliest and latest over the corners, rounded outward.
set t_ports [get_ports {t[*]}]
set_input_delay -clock clk -min 0.375 $t_ports
set_input_delay -clock clk -max 0.926 $t_ports
set_input_transition 0.115 $t_ports

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n clears the synchronizer at once, and its release reaches the other
# registers only through the synchronizer.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay -clock clk 0.5 [get_ports {code[*] valid}]
