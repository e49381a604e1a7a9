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
# by 3 fF of encoder pin and 10 fF of wire. make tarrival on commit 021ef72,
# run folder build/signoff/tarrival.sim.tarrival/spec/tarrival/CORNER:
#
#   corner      earliest  latest   slowest 20-80%
#   tt          0.551     0.561    0.069
#   slow_hot    0.881     0.887    0.114
#   slow_cold   0.885     0.924    0.106
#   fast_cold   0.371     0.375    0.047
#
# The delays take the earliest and latest over the corners, rounded outward.
set t_ports [get_ports {t[*]}]
set_input_delay -clock clk -min 0.370 $t_ports
set_input_delay -clock clk -max 0.925 $t_ports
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
