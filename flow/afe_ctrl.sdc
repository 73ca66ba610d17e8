set period 5000.0 ;# ns: clk is the 200 kHz chopping clock, 5 us

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# pF: the bias DAC's switch gates and the choppers' phase logic, with their routes (estimate)
set_load 0.02 [all_outputs]

# cfg_load, cfg_trim and cfg_chop come from the host with no clock (the input delay only gives them one).
# cfg_load goes through the two-flop synchroniser; the word is held stable for three clk periods around
# the load and is taken two to three periods after cfg_load rose, so none of them has a hold requirement,
# and one period bounds each wire.
set host [get_ports {cfg_load cfg_trim[*] cfg_chop}]
set_input_delay 0 -clock clk $host
set_max_delay $period -ignore_clock_latency -from $host
set_false_path -hold -from $host

# rst_n is released asynchronously: at the release every register but the synchroniser's first stage has
# D equal to its reset value, and that stage samples an asynchronous input anyway, so recovery and
# removal are no functional requirement; one period bounds the reset's wire like the host inputs'.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim and chop_en feed the bias DAC and the choppers' phase logic, which switches on the clock's edges:
# they must settle within half a period of the rising edge that launched them, before clk falls. The
# analog side samples nothing, so the hold side asks only that they don't change ahead of that edge.
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
