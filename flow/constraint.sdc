# ============================================================================
# constraint.sdc    timing constraints of the calibration logic
# ============================================================================

current_design kb_cal_fsm

set clk_period   20.0
set port_delay   [expr {0.2 * $clk_period}]
set access_max   8.0
set access_min   0.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# User port
# ----------------------------------------------------------------------------

set user_inputs  [get_ports {rst_n u_cen u_wen u_a[*] u_d[*] sweep_req}]
set user_outputs [get_ports {u_q[*] busy cal_fail sweep_map[*]}]

set_input_delay  $port_delay -clock clk $user_inputs
set_output_delay $port_delay -clock clk $user_outputs

# ----------------------------------------------------------------------------
# Macro port
# ----------------------------------------------------------------------------
# The macro samples its inputs on the rising edge, half a period after the
# sequencer drives them on the falling edge. Q is valid within the read access
# limit of 8 ns after the macro's rising edge and is taken on the falling
# edge. Q can start to move as soon as a read opens the output latch, so its
# minimum delay is zero and the falling-edge capture carries the hold.

set macro_inputs  [get_ports {m_q[*]}]
set macro_outputs [get_ports {m_cen m_wen m_a[*] m_d[*] m_code[*]}]

set_input_delay  -max $access_max -clock clk $macro_inputs
set_input_delay  -min $access_min -clock clk $macro_inputs
set_output_delay $port_delay -clock clk $macro_outputs
