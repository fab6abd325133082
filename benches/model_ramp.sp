* casweep model slow ramp
.include spice/casweep.sp
.include spice/wires.sp
.include benches/clocks.inc
.include benches/ctrl.inc
.include benches/ctrl_logic.inc
.include benches/stimulus.inc
.include benches/core_ic.inc

* supplies, the IP apart from the chip-side drivers
vdd vdd 0 pwl(0 0 2n {vdd})
vaux aux 0 pwl(0 0 2n {vdd})
vss vss 0 0

* chip side: clock, reset, threshold, sweep enabled throughout
xclk ck0 ck90 ck180 ck270 aux vss clock4
xrst rst_n aux vss reset_release
vvth vthsrc 0 0.6
rvth vthsrc vth 200
vsweep sweepsrc 0 pwl(0 0 2n {vdd})
xbsweep sweep sweepsrc aux vss sg13g2_buf_2

* sawtooth on sw through 50 ohm, 0.2 to 1.0 V in each 2 ns sample period
vsaw swsrc 0 SAWTOOTH
rsw swsrc sw 50

xdut ck0 ck90 ck180 ck270 sw vth rst_n sweep done cal_sat edge0 edge1 edge2 edge3 edge4
+ found tick dec vdd vss casweep

.control
set num_threads=1
option method=trap klu
* relax the truncation tolerance
* ngspice lowers trtol to 1 in any deck with XSPICE devices. At 7 and a 10 ps step limit no
* instant moved by more than 0.9 ps at typ against a run at trtol 1, for about a quarter less
* CPU time. A 20 ps limit moved them by up to 1.9 ps at trtol 1 and by 8.5 ps at trtol 7.
set xtrtol=7
save xclk.p0 xdut.xcore.s xdut.xcore.ckc xdut.xcore.y xdut.xcore.hold xdut.xcore.root xdut.xcore.xmux.le0 xdut.xcore.xmux.le1 xdut.xcore.xmux.le2 xdut.xcore.xmux.lo0 xdut.xcore.xmux.lo1 xdut.xcore.xmux.lo2 done
tran 5p STOP_NS 0 10p
wrdata ramp.txt v(xclk.p0) v(xdut.xcore.s) v(xdut.xcore.ckc) v(xdut.xcore.y) v(xdut.xcore.hold) v(xdut.xcore.root) v(xdut.xcore.xmux.le0) v(xdut.xcore.xmux.le1) v(xdut.xcore.xmux.le2) v(xdut.xcore.xmux.lo0) v(xdut.xcore.xmux.lo1) v(xdut.xcore.xmux.lo2) v(done)
.endc
.end
