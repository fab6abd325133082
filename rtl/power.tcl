# casweep_ctrl power from a replayed activity

read_liberty $env(POWER_LIBERTY)
read_verilog $env(POWER_NETLIST)
link_design casweep_ctrl
create_clock -name ckl -period $env(POWER_PERIOD_NS) [get_ports ckl]

# annotate every pin from the sweep window
read_vcd -scope power_replay/dut $env(POWER_VCD)
report_activity_annotation

report_power -digits 6
