# ==== sadc_logic.sdc ==============================================================================
# timing constraints of the converter's logic
# ==================================================================================================

source /opt/signoff/sdc.tcl

# ---- clocks --------------------------------------------------------------------------------------
# SADC_PERIOD_NS moves the clock for the 2 MS/s run
if {[info exists ::env(SADC_PERIOD_NS)]} {
    set period $::env(SADC_PERIOD_NS)
} else {
    set period 62.5
}

create_clock -name clk -period $period [get_ports clk]

# The comparator's strobe leaves as a forwarded clock. It is combinational from clk through the
# AND of the clock gate, so its latency does not pass through the gate's latch.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# column clock jitter, estimated
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- derates -------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ---------------------------------------------------------------------------
# The comparator's output enters through a kit buf_1; the column controller drives with a buf_2.
# Every output reaches the analog or the controller over about 100 um of wire and a few gates.
set controller_inputs [get_ports {rst_n run test}]
set analog_outputs    [get_ports {sample en[*] b[*] cal_en cal_pos cal_neg}]
set readout_outputs   [get_ports {dout[*] valid tag[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $controller_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports clk]
set_load 0.020 [all_outputs]

# ---- comparator ----------------------------------------------------------------------------------
# cmp_decide at ss_1v62_m40C: 0.1 LSB is decided 3.89 ns after the strobe reaches the comparator
set_input_delay -clock cmp_clk -max 4.0 [get_ports cmp]
# the SR latch holds the last decision until the next strobe rises
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]

# ---- plates and sampler --------------------------------------------------------------------------
# Nine time constants of 3 ns, plus the driver's 1.5 ns from its input to the switch gate, before
# the next strobe (EN to the VREF gate took 1.23 ns at ss_1v62_m40C with VDRV at 1.98 V). At 2 MS/s
# the plates get what the half period leaves after the same 2.75 ns for the logic.
set plate_ns [expr {min(28.5, $period / 2.0 - 2.75)}]
set_output_delay -clock cmp_clk -max $plate_ns $analog_outputs
# the plates have no hold time: they may move once the strobe has read them
set_output_delay -clock cmp_clk -min 0.0 $analog_outputs

# The outputs that a rising edge moves (sample rising in cycle 0, the cal outputs in cycles 0, 14
# and 15) never move with a strobe, because the gate holds cmp_clk low in those cycles. In cycle 4
# s_pos falls while s_end holds sample low, and a reset discards the frame that it meets. Their hold
# checks against the strobe are false.
set_false_path -hold -rise_from [get_clocks clk] -to $analog_outputs

# ---- column controller ---------------------------------------------------------------------------
# a third of the period for the controller's own register path and its wire
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$period / 3.0}] $controller_inputs
set_input_delay  {*}$outside -min 0.0 $controller_inputs
set_output_delay {*}$outside -max [expr {$period / 3.0}] $readout_outputs
set_output_delay {*}$outside -min 0.0 $readout_outputs
