# casweep_ctrl on the kit's standard cells

set liberty $::env(SYNTH_LIBERTY)

# read and map
yosys read_liberty -lib $liberty
yosys read_slang {*}$::env(SYNTH_SOURCES) --top casweep_ctrl
yosys synth -top casweep_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# report and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $::env(SYNTH_NETLIST)
