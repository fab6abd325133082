* casweep sampling-instant steps
.include spice/casweep.sp
.include spice/wires.sp
.include benches/clocks.inc
.include benches/steps_driver.inc
.include benches/core_ic.inc

.subckt steps_top ck0 ck90 ck180 ck270 sw vth dec ckl vdd vss
xcore ck0 ck90 ck180 ck270 sw vth vss vss vss vss vss vdd root_d sele0 sele1 sele2 selo0 selo1 selo2 dec ckl vdd vss casweep_core
xdrv ckl root_d sele0 sele1 sele2 selo0 selo1 selo2 vdd vss steps_driver
.ends steps_top

* supplies
* The supply ramps in 0.5 ns and the clocks start at 0.5 ns, so that the sampling clock
* settles 2 ns sooner than with a 1 ns ramp and clocks from 1.5 ns, and the run is 2 ns
* shorter; the steps that both give agreed within 0.4 ps.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vaux aux 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* clock, switch node and threshold
xclk ck0 ck90 ck180 ck270 aux vss clock4 start=0.5n
vsw swsrc 0 0.6
rsw swsrc sw 50
vvth vthsrc 0 0.6
rvth vthsrc vth 1k

xdut ck0 ck90 ck180 ck270 sw vth dec ckl vdd vss steps_top

.control
set num_threads=1
option method=trap klu

* save the clocks, the halves, their registered selects and the phases
save xdut.xcore.s xdut.xcore.root xdut.xcore.xmux.ye xdut.xcore.xmux.yo xdut.xcore.y xdut.xcore.q xdut.xcore.load xdut.xcore.xmux.le0 xdut.xcore.xmux.le1 xdut.xcore.xmux.le2 xdut.xcore.xmux.lo0 xdut.xcore.xmux.lo1 xdut.xcore.xmux.lo2 xdut.xcore.ph0 xdut.xcore.ph1 xdut.xcore.ph2 xdut.xcore.ph3 xdut.xcore.ph4 xdut.xcore.ph5 xdut.xcore.ph6 xdut.xcore.ph7 xdut.xcore.ph8 xdut.xcore.ph9 xdut.xcore.ph10 xdut.xcore.ph11 xdut.xcore.ph12 xdut.xcore.ph13 xdut.xcore.ph14 xdut.xcore.ph15

* Take the trapezoidal rule at a 10 ps step limit. Against a run at a 5 ps limit, which a
* gear run at 2 ps matched within 0.12 ps, it moved no step by more than 0.7 ps at
* slow_cold, where gear at 10 ps moved them by up to 2.8 ps. The sampling clock's first
* edge after power-up comes between 2.3 and 4.3 ns, the sweep is judged from its second,
* and its 17 edges then take 33 ns.
tran 5p 40n 0 10p

* write what steps_figures reads
wrdata steps.txt v(xdut.xcore.s) v(xdut.xcore.root) v(xdut.xcore.xmux.ye) v(xdut.xcore.xmux.yo) v(xdut.xcore.y) v(xdut.xcore.q) v(xdut.xcore.load) v(xdut.xcore.xmux.le0) v(xdut.xcore.xmux.le1) v(xdut.xcore.xmux.le2) v(xdut.xcore.xmux.lo0) v(xdut.xcore.xmux.lo1) v(xdut.xcore.xmux.lo2) v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3) v(xdut.xcore.ph4) v(xdut.xcore.ph5) v(xdut.xcore.ph6) v(xdut.xcore.ph7) v(xdut.xcore.ph8) v(xdut.xcore.ph9) v(xdut.xcore.ph10) v(xdut.xcore.ph11) v(xdut.xcore.ph12) v(xdut.xcore.ph13) v(xdut.xcore.ph14) v(xdut.xcore.ph15)
.endc
.end
