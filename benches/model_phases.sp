* casweep model phase delays
.include spice/casweep.sp
.include spice/wires.sp
.include benches/clocks.inc
.include benches/core_ic.inc

.subckt phases_top ck0 ck90 ck180 ck270 sw vth root_d sele0 sele1 sele2 selo0 selo1 selo2 dec ckl
+ vdd vss
xcore ck0 ck90 ck180 ck270 sw vth vss vss vss vss vss vdd root_d sele0 sele1 sele2 selo0 selo1 selo2
+ dec ckl vdd vss casweep_core
xin_ckl ckl_load ckl vdd vss sg13g2_inv_4
.ends phases_top

* supplies
vdd vdd 0 pwl(0 0 0.5n {vdd})
vaux aux 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* clock, switch node and threshold
xclk ck0 ck90 ck180 ck270 aux vss clock4 start=0.5n
vsw swsrc 0 0.6
rsw swsrc sw 50
vvth vthsrc 0 0.6
rvth vthsrc vth 1k

xdut ck0 ck90 ck180 ck270 sw vth root_d sele0 sele1 sele2 selo0 selo1 selo2 dec ckl vdd vss phases_top

* count both halves' codes down on every ckl rise
* Each half holds one code for a whole sample period, so both halves give one settled edge
* per code in 16 ns. The root follows the code's top bit, so that each half drives the
* sampling clock for four periods. A descending count keeps the active half from rising
* again when its select changes.
.model codes_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ain [ckl] [ckl_d] codes_in
.model codes_one d_pullup(load=1e-15)
aone one_d codes_one
.model codes_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
abit0 one_d ckl_d NULL NULL bit0 bit0b codes_tff
abit1 one_d bit0 NULL NULL bit1 bit1b codes_tff
abit2 one_d bit1 NULL NULL bit2 bit2b codes_tff

* drive the selects and the root 1.0 ns after ckl rises, as the logic does
.model codes_delay d_buffer(rise_delay=950p fall_delay=950p input_load=1e-15)
adelay0 bit0 code0 codes_delay
adelay1 bit1 code1 codes_delay
adelay2 bit2 code2 codes_delay
.model codes_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
aout [code0 code1 code2 code0 code1 code2 code2] [sele0 sele1 sele2 selo0 selo1 selo2 root_d] codes_out

.control
set num_threads=1
option method=trap klu
* Take the trapezoidal rule at a 20 ps step limit. Against a run at 10 ps no phase delay moved
* by more than 0.35 ps at typ.
save xclk.p0 xdut.xcore.xmux.ye xdut.xcore.xmux.yo xdut.xcore.y xdut.xcore.s xdut.xcore.root xdut.xcore.xmux.le0 xdut.xcore.xmux.le1 xdut.xcore.xmux.le2 xdut.xcore.xmux.lo0 xdut.xcore.xmux.lo1 xdut.xcore.xmux.lo2
tran 5p STOP_NS 0 20p
wrdata phases.txt v(xclk.p0) v(xdut.xcore.xmux.ye) v(xdut.xcore.xmux.yo) v(xdut.xcore.y) v(xdut.xcore.s) v(xdut.xcore.root) v(xdut.xcore.xmux.le0) v(xdut.xcore.xmux.le1) v(xdut.xcore.xmux.le2) v(xdut.xcore.xmux.lo0) v(xdut.xcore.xmux.lo1) v(xdut.xcore.xmux.lo2)
.endc
.end
