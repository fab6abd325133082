* casweep edge location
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

* chip side: clock, reset, threshold, switch node moved once after the first sweep
xclk ck0 ck90 ck180 ck270 aux vss clock4
xrst rst_n aux vss reset_release
xsw sw tick sweep aux vss edge_mover
vvth vthsrc 0 0.6
rvth vthsrc vth 200

xdut ck0 ck90 ck180 ck270 sw vth rst_n sweep done cal_sat edge0 edge1 edge2 edge3 edge4
+ found tick dec vdd vss casweep

.control
set num_threads=1
option method=gear klu
* relax the truncation tolerance and the step limit
* ngspice lowers trtol to 1 in any deck with XSPICE devices. This bench reads only logic
* outputs or an average, and its default of 7 with a 20 ps limit moved neither EDGE reading at typ
* against trtol 5 with a 10 ps limit, for about a fifth less CPU time.
set xtrtol=7
save done tick edge0 edge1 edge2 edge3 edge4 found
save dec xdut.ckl xdut.xcore.ckc xdut.xcore.s xdut.xcore.hold xdut.xcore.root
tran 5p 228n 0 20p
wrdata locate.txt v(done) v(tick) v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(found)
* keep the sampling path for the datasheet's plot of both sweeps
wrdata locate_samples.txt v(dec) v(xdut.ckl) v(xdut.xcore.ckc) v(xdut.xcore.s) v(xdut.xcore.hold)
+ v(xdut.xcore.root)
.endc
.end
