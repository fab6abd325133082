* casweep power during a sweep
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

* chip side: clock, reset, threshold, switch-node edges, sweep always on
xclk ck0 ck90 ck180 ck270 aux vss clock4
xrst rst_n aux vss reset_release
xsw sw sweep aux vss edge_fixed
vvth vthsrc 0 0.6
rvth vthsrc vth 200

xdut ck0 ck90 ck180 ck270 sw vth rst_n sweep done cal_sat edge0 edge1 edge2 edge3 edge4
+ found tick dec vdd vss casweep

.control
set num_threads=1
option method=gear klu
* relax the truncation tolerance and the step limit
* ngspice lowers trtol to 1 in any deck with XSPICE devices. This bench reads only logic
* outputs or an average, and its default of 7 with a 20 ps limit moved the analog power by 0.1 % at typ
* against trtol 5 with a 10 ps limit, for about a fifth less CPU time.
set xtrtol=7
save tick vdd vdd#branch xdut.ckl rst_n sweep dec
tran 5p 206n 0 20p
wrdata power.txt v(tick) v(vdd) i(vdd)
* keep the logic's inputs for its gate-level power estimate
wrdata power_logic.txt v(xdut.ckl) v(rst_n) v(sweep) v(dec)
.endc
.end
