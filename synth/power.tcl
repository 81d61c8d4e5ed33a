# Logic power from the activity of a co-simulation run
read_liberty $::env(POWER_LIB)
read_verilog $::env(POWER_NETLIST)
link_design sar_logic
create_clock -name clk -period 31.25 [get_ports clk]
set_input_transition 0.5 [get_ports clk]
set_input_transition 0.1 [get_ports {pd speed cmp_outp}]
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_power -digits 9
