# Constraints of tx_logic, read by the flow at every step and again once the clock tree is built
source /opt/signoff/sdc.tcl

set word_period 6.4
set bus_period 3.2

# clocks
create_clock -name clk -period $word_period [get_ports clk]
create_clock -name clk_bus -period $bus_period [get_ports clk_bus]

# The comparator clock is bit 2 of the divider, sent out on cmp_clk and clocking nothing inside. It
# is defined on the port rather than on the register, because a generated clock on the divider's
# own output stops the tree builder.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 8 [get_ports cmp_clk]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set word_inputs [get_ports {word[*] reg_write reg_address[*] reg_write_data[*]}]
set word_outputs [get_ports {reg_read_data[*] cal_short trim[*] n[*] mode beta[*] tap_main[*]
    tap_pre[*] tap_post[*] rep_main[*] rep_pre[*] rep_post[*] open_load low_load lock timeout training}]
set bus_outputs [get_ports {d[*]}]
set async_inputs [get_ports {cmp rst_n}]

# Port budgets count from the mean clock arrival at the registers once the tree is built.
set word_clock [at_mean_arrival clk]
set bus_clock [at_mean_arrival clk_bus]

# The word and the register bus come from the host's registers on clk. We leave the host 30% of
# the period for its clock to output and wiring, and expect at least 0.1 ns of it at hold.
set_input_delay {*}$word_clock -max [expr {0.3 * $word_period}] $word_inputs
set_input_delay {*}$word_clock -min 0.1 $word_inputs

# The read data and flags go to the host's registers on clk, and the codes to DACs that settle over
# many clocks. We time them all as the host's inputs, with 30% of the period left for wiring and
# setup and no hold time of their own.
set_output_delay {*}$word_clock -max [expr {0.3 * $word_period}] $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# ser32to8 samples d on the next rising edge of clk_bus. We leave its first CMOS 2:1 stages 0.8 ns
# for setup and the wires to them, and hold d for 0.1 ns after the edge.
set_output_delay {*}$bus_clock -max 0.8 $bus_outputs
set_output_delay {*}$bus_clock -min -0.1 $bus_outputs

# asynchronous inputs
# cmp and rst_n each enter through two flops of their own, so they get no hold check. Their paths
# keep a bound of 1 ns to the first flop, which keeps the port's wire short.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 1.0 -from $async_inputs
set_false_path -hold -from $async_inputs
