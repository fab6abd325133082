* casweep_ctrl in d_cosim
.subckt ctrl ckl rst_n sweep dec trim0 trim1 trim2 trim3 trim4 cal root sele0 sele1 sele2 selo0
+ selo1 selo2 done cal_sat edge0 edge1 edge2 edge3 edge4 found tick vdd vss

* load the inputs as the clock tree root and the port buffers will
* Kit inverters of about the same input capacitance (11 fF on ckl, 3 fF on the others) stand
* for those buffers at half their device count, because every device costs simulation time.
xin_ckl ckl_load ckl vdd vss sg13g2_inv_4
xin_rst_n rst_n_load rst_n vdd vss sg13g2_inv_1
xin_sweep sweep_load sweep vdd vss sg13g2_inv_1
xin_dec dec_load dec vdd vss sg13g2_inv_1

* read the inputs at half the supply
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ain [ckl rst_n sweep dec] [ckl_d rst_n_d sweep_d dec_d] ctrl_in

* run the logic in Icarus
* The including bench defines the d_cosim model ctrl_logic (benches/ctrl_logic.inc).
* Each output reaches the bridge exactly its clock-to-output budget, 1.0 ns, after ckl
* rises. The wrapper holds the budget less 100 ps and d_cosim the 100 ps, which keeps
* ngspice from backing up past an output that Icarus has already made, as long as the
* step limit stays under 100 ps.
* The input and output bridges add 1 ps each.
alogic [ckl_d rst_n_d sweep_d dec_d]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d done_d cal_sat_d edge0_d edge1_d edge2_d edge3_d edge4_d found_d tick_d]
+ ctrl_logic

* drive the analog blocks' inputs through kit buffers
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1p t_fall=1p)
aout
+ [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d]
+ [trim0_u trim1_u trim2_u trim3_u trim4_u cal_u root_u sele0_u sele1_u sele2_u selo0_u selo1_u selo2_u]
+ ctrl_out
xout_trim0 trim0 trim0_u vdd vss sg13g2_buf_2
xout_trim1 trim1 trim1_u vdd vss sg13g2_buf_2
xout_trim2 trim2 trim2_u vdd vss sg13g2_buf_2
xout_trim3 trim3 trim3_u vdd vss sg13g2_buf_2
xout_trim4 trim4 trim4_u vdd vss sg13g2_buf_2
xout_cal cal cal_u vdd vss sg13g2_buf_2
xout_root root root_u vdd vss sg13g2_buf_2
xout_sele0 sele0 sele0_u vdd vss sg13g2_buf_2
xout_sele1 sele1 sele1_u vdd vss sg13g2_buf_2
xout_sele2 sele2 sele2_u vdd vss sg13g2_buf_2
xout_selo0 selo0 selo0_u vdd vss sg13g2_buf_2
xout_selo1 selo1 selo1_u vdd vss sg13g2_buf_2
xout_selo2 selo2 selo2_u vdd vss sg13g2_buf_2

* drive the status pins from the bridge
* They leave the block, so no analog input sees them.
astatus [done_d cal_sat_d edge0_d edge1_d edge2_d edge3_d edge4_d found_d tick_d]
+ [done cal_sat edge0 edge1 edge2 edge3 edge4 found tick] ctrl_out
.ends ctrl
