current_design kld_top

# clocks: one source, rising edges aligned at the ports
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name clk250 -period 4.0 [get_ports clk250]
set_clock_uncertainty 0.05 [all_clocks]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set host_inputs [get_ports {rst reg_addr[*] reg_wdata[*] reg_write word[*]}]
set host_outputs [get_ports {reg_rdata[*] status[*] term_converged term_exhausted dcc_converged dcc_exhausted
  tap_error traffic prbs_locked}]
set code_outputs [get_ports {main_* pre_* post_* term[*] rterm[*] dcc[*] det_sel det_swap}]
set data_outputs [get_ports {d[*]}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set at_clk125 [at_mean_arrival clk125]
set at_clk250 [at_mean_arrival clk250]

# host side, 125 MHz: 40% of the period outside, both ways
set_input_delay {*}$at_clk125 -max 3.2 $host_inputs
set_input_delay {*}$at_clk125 -min 0.0 $host_inputs
set_output_delay {*}$at_clk125 -max 3.2 $host_outputs
set_output_delay {*}$at_clk125 -min 0.0 $host_outputs

# analog codes are quasi-static: half a clk125 cycle to settle
set_output_delay {*}$at_clk125 -max 4.0 $code_outputs
set_output_delay {*}$at_clk125 -min 0.0 $code_outputs

# the CMOS tree samples d on the fall of CK250, with 0.3 ns of set-up and 0.1 ns of hold
set_output_delay {*}$at_clk250 -clock_fall -max 0.3 $data_outputs
set_output_delay {*}$at_clk250 -clock_fall -min -0.1 $data_outputs

# The decision is read at the clk125 edge 4 ns after the clk250 edge that raises cmp_clk. The StrongARM
# takes 2.3 ns from its clock to q at ss and 125 C for a 1 mV input, which leaves 0.7 ns for cmp_clk to
# leave the logic and 1.0 ns for the decision to reach its registers. Its fastest answer took 0.8 ns
# (ff, -40 C, 100 mV), so the decision holds for at least 0.5 ns after the edge.
set_output_delay {*}$at_clk250 -max 3.3 [get_ports cmp_clk]
set_output_delay {*}$at_clk250 -min 0.0 [get_ports cmp_clk]
set_input_delay {*}$at_clk250 -max 3.0 [get_ports decision]
set_input_delay {*}$at_clk250 -min 0.5 [get_ports decision]

# rst may reach the clk250 registers at the mid-cycle edge or only at the next shared one. On release both
# give the same state, because every clk125 register they read still holds its reset value at the
# mid-cycle edge. On assertion they enter reset half a clk125 cycle later at most, inside the reset.
set_multicycle_path -setup 2 -from [get_ports rst] -to [get_clocks clk250]
set_multicycle_path -hold 1 -from [get_ports rst] -to [get_clocks clk250]
