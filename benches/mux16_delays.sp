* mux16 input-to-output delays

* copy of pi_core's output inverter
.subckt phase_buffer in out vdd vss
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn out in vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends phase_buffer

* inverter gate as a clock load, its output open
.subckt gate_load in vdd vss params: wn=1u wp=2u
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gate_load

* supplies
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* drive the 16 phases 62.5 ps apart
* Each source's edges take 145 ps from 10 to 90 %, about those of pi_core's stage 2 nodes
* at typ (110 ps at fast_cold, 210 ps at slow_cold). They are smooth, because the corners of
* 16 pulse sources held the time step down and the run took 2.3 times as long. Each phase
* rises when its source falls.
bsrc0 src0 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 5.9e-10))))
bsrc1 src1 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 6.525e-10))))
bsrc2 src2 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 7.15e-10))))
bsrc3 src3 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 7.775e-10))))
bsrc4 src4 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 8.4e-10))))
bsrc5 src5 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 9.025e-10))))
bsrc6 src6 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 9.65e-10))))
bsrc7 src7 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.0275e-09))))
bsrc8 src8 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.09e-09))))
bsrc9 src9 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.1525e-09))))
bsrc10 src10 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.215e-09))))
bsrc11 src11 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.2775e-09))))
bsrc12 src12 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.34e-09))))
bsrc13 src13 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.4025e-09))))
bsrc14 src14 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.465e-09))))
bsrc15 src15 0 v = v(vdd) / 2 * (1 - tanh(2.5 * sin(2 * pi * 1e9 * (time - 1.5275e-09))))
xbuf0 src0 ph0 vdd vss phase_buffer
xbuf1 src1 ph1 vdd vss phase_buffer
xbuf2 src2 ph2 vdd vss phase_buffer
xbuf3 src3 ph3 vdd vss phase_buffer
xbuf4 src4 ph4 vdd vss phase_buffer
xbuf5 src5 ph5 vdd vss phase_buffer
xbuf6 src6 ph6 vdd vss phase_buffer
xbuf7 src7 ph7 vdd vss phase_buffer
xbuf8 src8 ph8 vdd vss phase_buffer
xbuf9 src9 ph9 vdd vss phase_buffer
xbuf10 src10 ph10 vdd vss phase_buffer
xbuf11 src11 ph11 vdd vss phase_buffer
xbuf12 src12 ph12 vdd vss phase_buffer
xbuf13 src13 ph13 vdd vss phase_buffer
xbuf14 src14 ph14 vdd vss phase_buffer
xbuf15 src15 ph15 vdd vss phase_buffer

* multiplexer and its next stages, connected as in casweep_core
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sele0 sele1 sele2 selo0 selo1 selo2 root load y vdd vss mux16
xrs root_d q y root load vdd vss rootsel
xsc y s q ckc ckl vdd vss sampclk

* stand in for th on s and for sa_latch on ckc
* th's two NMOS (3 um) and two PMOS (8 um) track switches and sa_latch's two 4 um clock
* NMOS and four 1 um reset PMOS, as inverter gates.
xload_s0 s vdd vss gate_load wn=3u wp=8u
xload_s1 s vdd vss gate_load wn=3u wp=8u
xload_ckc0 ckc vdd vss gate_load wn=4u wp=2u
xload_ckc1 ckc vdd vss gate_load wn=4u wp=2u

* load ckl as the clock tree root will
xin_ckl ckl_load ckl vdd vss sg13g2_inv_4

* estimated wires, as in the top level's wire loads
cw_ph0 ph0 0 6f
cw_ph1 ph1 0 6f
cw_ph2 ph2 0 6f
cw_ph3 ph3 0 6f
cw_ph4 ph4 0 6f
cw_ph5 ph5 0 6f
cw_ph6 ph6 0 6f
cw_ph7 ph7 0 6f
cw_ph8 ph8 0 6f
cw_ph9 ph9 0 6f
cw_ph10 ph10 0 6f
cw_ph11 ph11 0 6f
cw_ph12 ph12 0 6f
cw_ph13 ph13 0 6f
cw_ph14 ph14 0 6f
cw_ph15 ph15 0 6f
cw_y y 0 3f
cw_s s 0 4f
cw_ckc ckc 0 4f

* step the sweep position up on every ckl rise, as casweep_ctrl does
* The root follows bit 0 of the position p. Each half's select is staged one step early
* (even half (p+1)[3:1], odd half p[3:1]), so it changes only while the root is on the
* other half. A second counter holds p+1. Both count synchronously, because a ripple
* counter's passing codes would reach the selects as short pulses.
.model sweep_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ain [ckl] [ckl_d] sweep_in
.model sweep_one d_pullup(load=1e-15)
aone one_d sweep_one
.model sweep_and d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
.model sweep_low d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model sweep_high d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)

* position p, from 0
ap0 one_d ckl_d NULL NULL p0 p0b sweep_low
ap1 p0 ckl_d NULL NULL p1 p1b sweep_low
acarryp2 [p0 p1] carryp2 sweep_and
ap2 carryp2 ckl_d NULL NULL p2 p2b sweep_low
acarryp3 [p0 p1 p2] carryp3 sweep_and
ap3 carryp3 ckl_d NULL NULL p3 p3b sweep_low

* next position p+1, from 1
an0 one_d ckl_d NULL NULL n0 n0b sweep_high
an1 n0 ckl_d NULL NULL n1 n1b sweep_low
acarryn2 [n0 n1] carryn2 sweep_and
an2 carryn2 ckl_d NULL NULL n2 n2b sweep_low
acarryn3 [n0 n1 n2] carryn3 sweep_and
an3 carryn3 ckl_d NULL NULL n3 n3b sweep_low

* drive the root and the selects 1.0 ns after ckl rises
.model sweep_delay d_buffer(rise_delay=950p fall_delay=950p input_load=1e-15)
adelay0 p0 root_l sweep_delay
adelay1 n1 sele0_l sweep_delay
adelay2 n2 sele1_l sweep_delay
adelay3 n3 sele2_l sweep_delay
adelay4 p1 selo0_l sweep_delay
adelay5 p2 selo1_l sweep_delay
adelay6 p3 selo2_l sweep_delay
.model sweep_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
aout [root_l sele0_l sele1_l sele2_l selo0_l selo1_l selo2_l] [root_d sele0 sele1 sele2 selo0 selo1 selo2] sweep_out

.control
set num_threads=1
option method=trap klu
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 y root xmux.le0 xmux.le1 xmux.le2 xmux.lo0 xmux.lo1 xmux.lo2

* Take the trapezoidal rule at a 10 ps step limit, as the steps bench does. The run holds
* the start-up and then one whole sweep of 16 positions at 2.0625 ns each.
tran 5p 42n 0 10p

* write what mux16_delays_figures reads
wrdata mux16_delays.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(y) v(root) v(xmux.le0) v(xmux.le1) v(xmux.le2) v(xmux.lo0) v(xmux.lo1) v(xmux.lo2)
.endc
.end
