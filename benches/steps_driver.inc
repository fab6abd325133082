* Free-running sweep selects in d_cosim
.subckt steps_driver ckl root sele0 sele1 sele2 selo0 selo1 selo2 vdd vss

* load ckl as the clock tree root will, with a kit inverter of about 11 fF
xin_ckl ckl_load ckl vdd vss sg13g2_inv_4

* pulse the power-on reset low at once
* An input that starts low gives Icarus no falling edge, which left the selects unknown
* (half the supply) and the multiplexer stalled until a clock edge came out of it.
vpor power_good vss pwl(0 {vdd} 20p {vdd} 30p 0 1n 0 1.03n {vdd})

* read ckl and the power-on reset at half the supply
.model steps_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ain [ckl power_good] [ckl_d power_good_d] steps_in

* step the position on every ckl rise after reset, as casweep_ctrl does in a sweep
* The root and the selects reach the bridge 1.0 ns after ckl rises, 100 ps of it in d_cosim, as in ctrl.
.model steps_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/casweep_steps_cosim.vvp"] delay=100p
alogic [ckl_d power_good_d] [root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d] steps_logic

* drive the multiplexer through kit buffers
.model steps_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1p t_fall=1p)
aout [root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d] [root_u sele0_u sele1_u sele2_u selo0_u selo1_u selo2_u] steps_out
xout_root root root_u vdd vss sg13g2_buf_2
xout_sele0 sele0 sele0_u vdd vss sg13g2_buf_2
xout_sele1 sele1 sele1_u vdd vss sg13g2_buf_2
xout_sele2 sele2 sele2_u vdd vss sg13g2_buf_2
xout_selo0 selo0 selo0_u vdd vss sg13g2_buf_2
xout_selo1 selo1 selo1_u vdd vss sg13g2_buf_2
xout_selo2 selo2 selo2_u vdd vss sg13g2_buf_2
.ends steps_driver
