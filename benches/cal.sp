* casweep offset calibration
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/casweep_cal_cosim.vvp"] delay=100p

* casweep_ctrl with only the outputs that calibration uses
* This is benches/ctrl.inc without the root and half selects, which have no load here, and
* without its output buffers; each device costs simulation time.
.subckt ctrl_cal ckl rst_n sweep dec trim0 trim1 trim2 trim3 trim4 cal done cal_sat vdd vss
xin_ckl ckl_load ckl vdd vss sg13g2_inv_4
xin_rst_n rst_n_load rst_n vdd vss sg13g2_inv_1
xin_sweep sweep_load sweep vdd vss sg13g2_inv_1
xin_dec dec_load dec vdd vss sg13g2_inv_1
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ain [ckl rst_n sweep dec] [ckl_d rst_n_d sweep_d dec_d] ctrl_in
alogic [ckl_d rst_n_d sweep_d dec_d]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d root_d sele0_d sele1_d sele2_d selo0_d selo1_d selo2_d done_d cal_sat_d edge0_d edge1_d edge2_d edge3_d edge4_d found_d tick_d]
+ ctrl_logic
* drive the trim and cal inputs through 50 ps ramps, which stand for the logic's output
* cells as in the steps bench
* Against six kit buffers, at the four nominal corners and in the four mismatch samples
* with the largest residuals and the least setup, no offset moved by more than 0.03 mV.
* DEC's delay and setup moved by up to 25 ps, and by 141 ps in one sample where the
* slowest decision is one taken near balance; the threshold's recovery moved by one sample
* at fast_cold. The buffers took about a fifth of this bench's CPU time.
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
aout [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d] [trim0 trim1 trim2 trim3 trim4 cal] ctrl_out
astatus [done_d cal_sat_d] [done cal_sat] ctrl_out
.ends ctrl_cal

* supplies, the front end apart from the bench drivers
vdd vdd 0 pwl(0 0 2n {vdd})
vaux aux 0 pwl(0 0 2n {vdd})
vss vss 0 0

* selected phase as the multiplexer would deliver it
vy ysrc 0 pulse(0 {vdd} 3n 30p 30p 470p 1n)
xby y ysrc aux vss sg13g2_buf_4

* reset held through the untrimmed ramp, sweep off
vr rsrc 0 pwl(0 0 19n 0 19.05n {vdd})
xbr rst_n rsrc aux vss sg13g2_buf_2
vsweep sweep 0 0

* threshold through its largest source resistance, switch node through 50 ohm
* The switch node first ramps 72 mV across the threshold at 12 mV a sample with the trim
* held at code 16. The trimmed ramp, -5.25 to +4.25 mV at 0.5 mV a sample, follows
* calibration with no recovery wait. Calibration draws about 37 uA from the pin, so through
* 200 ohm it stands 6 to 8 mV low at DONE and is back within 0.5 mV four samples later. Each
* sample is taken against the pin as it stands, and a larger resistance leaves the pin low
* while the ramp passes residuals near the -4 mV limit, which then cannot be measured.
.param rvth=200
vvth vthsrc 0 0.6
rvth vthsrc vth {rvth}
vsw swsrc 0 pwl(0 0.564 4.4n 0.564 16.4n 0.636 18n 0.59475 74.4n 0.59475 112.4n 0.60425)
rsw swsrc sw 50

* front end, clocks and logic
xsc y s q ckc ckl vdd vss sampclk
xql qload q vdd vss sg13g2_inv_1
xth sw vth cal s hold vdd vss th
xsa hold vth ckc trim0 trim1 trim2 trim3 trim4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch
xvc vth vdd vss vthcap
xctrl ckl rst_n sweep dec trim0 trim1 trim2 trim3 trim4 cal done cal_sat vdd vss ctrl_cal

.include benches/th_ic.inc

.include benches/sa_ic.inc

.control
set num_threads=1
option method=gear klu
save s ckl ckc sw vth dec done rst_n cal_sat trim0 trim1 trim2 trim3 trim4
* relax the truncation tolerance
* ngspice lowers trtol to 1 in any deck with XSPICE devices, which nearly triples the time
* points here. At 5 the offsets at typ moved by less than 0.02 mV.
set xtrtol=5
tran 20p 114.6n 0 20p
wrdata cal.txt v(s) v(ckl) v(ckc) v(sw) v(vth) v(dec) v(done) v(rst_n) v(cal_sat) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
