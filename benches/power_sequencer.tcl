# Sequencer power from gate activity

read_liberty $env(POWER_LIBERTY)
read_verilog $env(POWER_NETLIST)
link_design sequencer

# Clock and the loads of the phase generator, comparators and column logic
create_clock -name clk -period $env(POWER_PERIOD_NS) [get_ports clk]
set_input_transition 2 [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.030 [get_ports strobe]

read_vcd -scope power_sequencer_tb/dut $env(POWER_VCD)
report_power -digits 6

# The report counts no power on nets that ports drive, so the clock net's
# load is printed for its own term
report_net -digits 6 clk
