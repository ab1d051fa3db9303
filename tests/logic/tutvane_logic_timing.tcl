# Structural timing look at the logic: repair on wire-load estimates, no placement
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $cells/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_verilog build/logic/timing/netlist.v
link_design tutvane_logic

create_clock -name clk_ref -period 10 [get_ports clk_ref]
create_clock -name clk_div -period 5.6 [get_ports clk_div]
set_clock_groups -asynchronous -group clk_ref -group clk_div
set_input_delay 1.5 -clock clk_ref [get_ports q*]
set_input_delay 2 -clock clk_ref [get_ports {addr* wdata* we}]
set_output_delay 1 -clock clk_ref [get_ports {dac* band* trim* rdata*}]
set_load 0.01 [all_outputs]
set_dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*}
set_wire_rc -signal -resistance 0.0125 -capacitance 0.00012
set_wire_rc -clock -resistance 0.0125 -capacitance 0.00012

repair_design
repair_timing -setup
report_checks -path_delay max -group_path_count 1 -format end
puts "worst_slack_ns = [format %.3f [sta::worst_slack -max]]"
