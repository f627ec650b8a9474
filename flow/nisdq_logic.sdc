# nisdq_logic, in ps and fF as the ASAP7 Liberty has them
current_design nisdq_logic

# clocks
# clk and tx_clk are divided from one 4 GHz source with their edges aligned,
# so the core to tx_clk crossing is timed as synchronous.
create_clock -name clk -period 2000 [get_ports clk]
create_clock -name tx_clk -period 500 [get_ports tx_clk]
create_clock -name rx_clk -period 500 [get_ports rx_clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# reset
# rst_n clears the tx_clk and rx_clk flops while both clocks are stopped, and
# reaches the core flops through reset_sync, so its release is not timed here.
set_false_path -from [get_ports rst_n]

# read data from the lane
# The lane measured rx_data settled at least 87.4 ps before and held at least
# 147.3 ps after each rx_clk rise at the logic's pins: the smallest
# nibble_setup (ss) and nibble_hold (ff) of the clean-clone sign-off run of
# commit e87b411 on schematic transistors.
set_input_delay -clock rx_clk -max [expr {500 - 87.4}] [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk -min 147.3 [get_ports {rx_data[*]}]

# serial data and gate to the analog byte
# Both leave flops on the tx_clk fall, 250 ps after the rise, and mux4to2 and
# dqs_gate take them on the next fall, at 750 ps. The launch window sweep
# (make launch-window, schematic transistors, 2026-12-21) gave one result for
# launches from 260 to 730 ps after the rise at ss, tt and ff, and failed at
# 250 ps (the gate took gate_open on the fall at 250 ps) and at 740 ps
# (mux4to2 took wrong bits) at all three. The flow keeps both outputs GUARD
# inside those failing launches: the sweep's 10 ps step, and 10 ps for the
# wire from the logic's pins to the analog blocks.
set early_fail 250
set late_fail 740
set guard 20
set analog_capture [get_ports {tx_data[*] gate_open}]
set_output_delay -clock tx_clk -clock_fall -max [expr {750 - ($late_fail - $guard)}] $analog_capture
set_output_delay -clock tx_clk -clock_fall -min [expr {250 - ($early_fail + $guard)}] $analog_capture

# read command and leg modes, launched on the fall, within one tx_clk period
set fall_outputs [get_ports {read_cmd drive_enable[*] odt_enable[*]}]
set_output_delay -clock tx_clk -clock_fall -max 0 $fall_outputs
set_output_delay -clock tx_clk -clock_fall -min 0 $fall_outputs

# the gate's phases, from tx_clk registers loaded between reads, within one period
set_output_delay -clock tx_clk -max 0 [get_ports {gate_phase[*] gate_close_phase[*]}]
set_output_delay -clock tx_clk -min 0 [get_ports {gate_phase[*] gate_close_phase[*]}]

# core side
# The register bus, the user data, the static codes and the ZQ controls get
# half a core cycle outside the logic. The core drives and takes them with
# flops on a clock tree balanced with this one, so their budgets count from
# the core clock's mean arrival at this logic's registers (the sign-off's
# helper: plain -clock clk before the tree, and a reference pin at that mean
# once the flow reads this file again after the tree).
source $::env(NISDQ_CLOCK_ARRIVAL)
set core_clock [at_mean_arrival clk]
set core_inputs [get_ports {reg_address[*] reg_write reg_write_data[*] write_data[*] write_valid
                            read_request read_words[*] zq_high}]
set core_outputs [get_ports {reg_read_data[*] read_ready read_data[*] read_data_valid trained
                             pu_code[*] pd_code[*] vref_high_code[*] vref_low_code[*] dfe_enable deskew_code[*]
                             dqs_coarse[*] dqs_fine[*]
                             zq_pu_code[*] zq_pd_code[*]
                             zq_select zq_swap zq_sample}]
set_input_delay {*}$core_clock -max 1000 $core_inputs
set_input_delay {*}$core_clock -min 0 $core_inputs
set_output_delay {*}$core_clock -max 1000 $core_outputs
set_output_delay {*}$core_clock -min 0 $core_outputs

# crossings to and from rx_clk
# rx_clk comes from the strobe and has no phase relation to the core clock or
# tx_clk. The Gray pointers, burst_tag and the burst counts cross with one
# rx_clk period as their bound. The core reads a FIFO window only after the
# write pointer has passed its two-flop synchroniser, so the windows get one
# core period.
set_max_delay -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks {clk tx_clk}] 500
set_max_delay -ignore_clock_latency -from [get_clocks {clk tx_clk}] -to [get_clocks rx_clk] 500
set_max_delay -ignore_clock_latency -from [get_cells {fifo.memory*}] -to [get_clocks clk] 2000
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks {clk tx_clk}]
set_false_path -hold -from [get_clocks {clk tx_clk}] -to [get_clocks rx_clk]
