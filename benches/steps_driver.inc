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

* drive the multiplexer's select inputs and rootsel's root input from the bridge
* Ramps of 50 ps (40 ps from 10 to 90 %) stand for the logic's output cells: a kit buf_2
* into these inputs falls in 40 to 44 ps from 90 to 10 % at slow_cold and 19 to 22 ps at
* fast_cold. The seven buffers cost 28 of the bench's about 700 transistors in every time
* point.
.model steps_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
aout [root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d] [root sele0 sele1 sele2 selo0 selo1 selo2] steps_out
.ends steps_driver
