# fukal_ctrl timing for the stock flow
current_design fukal_ctrl

set pclk_period 10.0
set ctl_period 16.0
# fdiv at the top of a band search trial, 4.8 GHz / 31
set fdiv_period 6.45

# clocks
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name clk_ctl -period $ctl_period [get_ports clk_ctl]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# The three domains meet only through the two-flop synchronisers, the toggle
# handshakes and the Gray count, so no path between them is timed.
set_clock_groups -asynchronous -group pclk -group clk_ctl -group fdiv

set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port electricals
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# APB: 30% of PCLK on each side for the SoC's flops and the wires to the macro
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max [expr {0.3 * $pclk_period}] $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max [expr {0.3 * $pclk_period}] $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Controls to the analog blocks beside the macro, registered on clk_ctl
set macro_outputs [get_ports {en_bias en_vco en_cp preset band[*] s[*] icp[*]}]
set_output_delay -clock clk_ctl -max 4.0 $macro_outputs
set_output_delay -clock clk_ctl -min 0.0 $macro_outputs

# inwin changes at reference edges, which clk_ctl shares, and the lock detector
# samples it on purpose through synchronisers on both clk_ctl edges. Only its
# route to them is bounded, short against the 8 ns reference period.
set_input_delay -clock clk_ctl 0.0 [get_ports inwin]
set_max_delay -ignore_clock_latency -from [get_ports inwin] 2.0
set_false_path -hold -from [get_ports inwin]
