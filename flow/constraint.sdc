# casweep_ctrl constraints

current_design casweep_ctrl

# Logic clock from sampclk
create_clock -name ckl -period 2.0 [get_ports ckl]
set_clock_transition 0.1 [get_clocks ckl]

# Drive and load at the analog boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs settle within 1.0 ns of the rising ckl at the port
# The select registers in mux16 and rootsel close on the y edge that ends the load pulse,
# which precedes ckl by the divider's delay, so an output may change as soon as ckl rises.
set outputs [get_ports {trim[*] cal root sele[*] selo[*] done cal_sat edge_position[*] found tick}]
set_output_delay -clock ckl -max 1.0 $outputs
set_output_delay -clock ckl -min 0.0 $outputs

# Decision strobed on one falling ckl and captured on the next
# DEC is valid 150 ps before the capturing edge and changes no earlier than 0.2 ns after
# the edge that strobed it, so both delays count from the strobing falling edge.
set_input_delay -clock ckl -clock_fall -max 1.85 [get_ports dec]
set_input_delay -clock ckl -clock_fall -min 0.2 [get_ports dec]

# Asynchronous inputs
# rst_n and sweep have no timing relation to ckl. Each enters a two-stage synchroniser
# (rst_n asserts at once and releases through it), so no path from these ports is timed.
set_false_path -from [get_ports {rst_n sweep}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
