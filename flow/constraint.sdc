# times in ps, loads in fF
current_design habqdll_logic

set clk_period 4000
if {[info exists ::ckdiv_period_ps]} { set clk_period $::ckdiv_period_ps }

create_clock -name CKDIV -period $clk_period [get_ports CKDIV]
set_clock_uncertainty -setup 100 [get_clocks CKDIV]
set_clock_uncertainty -hold 20 [get_clocks CKDIV]
set_clock_transition 30 [get_clocks CKDIV]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports CKDIV]
set_load 4 [all_outputs]

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CKDIV]

# the register port and the reset release come from a host on CKDIV
set host_pct 0.3
set host [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE RST_N}]
set_input_delay {*}$outside -max [expr {$clk_period * $host_pct}] $host
set_input_delay {*}$outside -min 0 $host

# the comparator decides on the falling edge and its latch holds through the rising one; the comparator
# bench's slowest resolve is 271 ps at ss for a 1 mV overdrive
set_input_delay {*}$outside -max [expr {$clk_period * 0.5 + 400}] [get_ports CMP]
set_input_delay {*}$outside -min 0 [get_ports CMP]

set samplers [get_ports {S45 S135}]
set_input_delay {*}$outside -max 0 $samplers
set_input_delay {*}$outside -min 0 $samplers
# S45 and S135 come from flops clocked by the line's tap L and enter two-flop synchronisers, so they
# keep a setup bound of one period and no hold check
set_false_path -hold -from $samplers

set controls [all_outputs]
set output_pct 0.4
set_output_delay {*}$outside -max [expr {$clk_period * $output_pct}] $controls
set_output_delay {*}$outside -min 0 $controls

# the host takes REG_RDATA in a flop placed beside the logic, so the read of STATUS, whose CMP bit is
# the comparator's latch, still fits in the cycle after the falling-edge decision
set read_pct 0.1
set_output_delay {*}$outside -max [expr {$clk_period * $read_pct}] [get_ports {REG_RDATA[*]}]
set_output_delay {*}$outside -min 0 [get_ports {REG_RDATA[*]}]
