current_design channel_logic

set period 4.0

# CLOCKS
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Each cell register is clocked by its own comparator, whose edge comes once a conversion at any phase of clk.
# The period only times the few paths inside a cell.
set comparator_clocks {}
for {set k 0} {$k < 16} {incr k} {
  create_clock -name comp$k -period $period [get_ports "comp\[$k\]"]
  lappend comparator_clocks comp$k
}

# No comparator edge bears a fixed phase to another. Groups between clk and the comparators would also drop the
# bounds on their crossings below, so those crossings are cut for hold and bounded for setup instead.
set groups {}
foreach name $comparator_clocks {
  lappend groups -group [get_clocks $name]
}
set_clock_groups -asynchronous {*}$groups

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
set counter_side [all_registers -clock [get_clocks clk]]
set cell_side [all_registers -clock [get_clocks comp*]]

# A cell register may take the Gray bus while a bit changes. The bus is held to 3 ns from the counter's clock
# pins, so its skew, with the registers' setup and hold, stays under one count of 4 ns, and a register takes one
# of two neighbouring counts.
set_max_delay 3.0 -ignore_clock_latency -from $counter_side -to [all_registers -clock [get_clocks comp*] -data_pins]
set_false_path -hold -from $counter_side -to $cell_side

# The preset is released at the start of counting, some counts before the first comparator can fire.
set_max_delay $period -ignore_clock_latency -from $counter_side -to [all_registers -clock [get_clocks comp*] -async_pins]

# A cell's code and fired flag are read at least two clk cycles after its comparator edge, behind the
# synchroniser. One period bounds them from the cell register's clock pin.
set_max_delay $period -ignore_clock_latency -from $cell_side -to $counter_side
set_false_path -hold -from $cell_side -to $counter_side

# The comparator outputs also meet the first register of their synchronisers as data.
set comparators [get_ports comp*]
set_max_delay $period -from $comparators -to $counter_side
set_false_path -hold -from $comparators -to $counter_side

# PORTS
# Inputs come from the analog blocks beside the logic. The analog blocks take the outputs with no clock, so an
# output need only settle within the count that launched it, counted from the clk pin.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk 1.0 $inputs
set_output_delay -clock clk 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# stopped, line_ready and rst_n are asynchronous, and each meets a two-register synchroniser. span is a static
# setting. Only their delay is bounded.
set_false_path -hold -from $inputs
