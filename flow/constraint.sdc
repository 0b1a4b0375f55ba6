create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# fb clocks only the Gray counter. Band 0 runs at 7.64 GHz at ff at the preset and near 8 GHz at the clamp,
# which gives about 570 MHz at N = 14, so the counter is timed at 625 MHz
create_clock -name fb -period 1600 [get_ports fb]

# reference jitter and supply noise, which the Liberty corners leave out
set_clock_uncertainty -setup 100 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]

# register port, launched and captured by ref_clk outside with 40% of the period there and no hold credit
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay {*}$outside -max 1600 $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max 1600 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min 0 [get_ports {reg_rdata[*]}]

# registered controls of the analog block, which never samples them on ref_clk, with a fifth of the period
# left for the wire to the switches
set analog_outputs [get_ports {band[*] prog[*] swallow[*] rst osc_en cp_en preset dcc[*] sel[*] chop locked state[*]}]
set_output_delay {*}$outside -max 800 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# rst_n and duty_hi are asynchronous and are synchronised inside, so their paths are bounded to half a
# reference period and get no hold check
set asynchronous_inputs [get_ports {rst_n duty_hi}]
set_input_delay {*}$outside 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 2000 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# the Gray count is read on the falling edge of ref_clk through a two-flop synchroniser. Its paths are
# bounded to one fb period, so that the bits of one count arrive before the next count, and get no hold check
set_max_delay -ignore_clock_latency 1600 -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
