# Conversion control constraints

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decision from the latch
# The StrongARM fires on the falling edge and its SR latch holds the result from
# then on. The architecture's budget (section Budgets) lets the decision, the
# kit buffer and the bridge take up to 450 ns after that edge.
set_input_delay -clock clk -clock_fall -max 450.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# Reset
# Release is taken through the two-flop synchroniser, so rst_n has no timing
# relation to clk.
set_false_path -from [get_ports rst_n]

# Ramp select
# The pins come from another clock domain and pass a two-flop synchroniser, and
# the control takes them only once a third flip-flop agrees, so rsel has no
# timing relation to clk. The flow report checks that the first synchroniser
# flip-flop is the only load of each pin.
set_false_path -from [get_ports {rsel[*]}]

# Sampler gate, preamp state and C-DAC code
# The bottom plates must settle within 50 ns of the rising edge (the architecture,
# section Budgets), and the kit buffer and driver take up to 10 ns of it, so the
# block must drive these pins within 40 ns of the edge.
set_output_delay -clock clk -max [expr {$period - 40.0}] [get_ports {smp pre_smp dp[*] dn[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {smp pre_smp dp[*] dn[*]}]

# Code and done to the digital core
# The core registers them on a rising edge of the same clock and is given half a
# period for its own wiring and setup.
set_output_delay -clock clk -max [expr {$period / 2.0}] [get_ports {dout[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] done}]

# Load each pin with a kit buffer and its wire
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {comp rst_n rsel[*]}]
