* casweep model track-and-hold aperture
.param tbase=3.8n

* ramp the supply and clock the divider
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vclk yin 0 pulse(0 {vdd} 2.5n 40p 40p 460p 1n)
xyb y yin vdd vss sg13g2_buf_4
xclk y s q ckc ckl vdd vss sampclk
cq q 0 2f

* load the sample and strobe clocks with the wires that spice/wires.sp gives them
cw_s s 0 4f
cw_ckc ckc 0 4f

* step or ramp sw while th holds
vsw swsrc 0 pwl(SW_PWL)
rsw swsrc sw 50

* drive the threshold pin
* The pin starts charged, since its 11.6 ns time constant would otherwise outlast the run.
vvth vthsrc 0 0.6
rvth vthsrc vth 1k
xvthc vth vdd vss vthcap
.ic v(vth)=0.6

* hold code 16 with calibration off
vcal calsrc 0 0
xbcal cal calsrc vdd vss sg13g2_buf_2
vone one 0 pwl(0 0 2n {vdd})
xbt0 t0 vss vdd vss sg13g2_buf_2
xbt1 t1 vss vdd vss sg13g2_buf_2
xbt2 t2 vss vdd vss sg13g2_buf_2
xbt3 t3 vss vdd vss sg13g2_buf_2
xbt4 t4 one vdd vss sg13g2_buf_2

* load th with the comparator
xth sw vth cal s hold vdd vss th
xsa hold vth ckc t0 t1 t2 t3 t4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch
xdl decb dec vdd vss sg13g2_buf_2

.include benches/th_ic.inc

.include benches/sa_ic.inc

.control
set num_threads=1
option method=gear reltol=1e-4 noopiter
save v(s) v(ckc) v(hold) v(vdd)

* find the divider phase
* The divider starts in either state, so the levels are placed from its first edge, as in
* the hold testbench.
tran 20p 5n
meas tran vsup find v(vdd) at=4.9n
let vhalf = vsup/2
let ts1 = -1
meas tran ts1 when v(s)=$&vhalf rise=1 from=3n
if ts1 < 0
  echo "error: no rising edge on s"
  quit 1
end
set first = $&ts1
alterparam tbase = $first
reset
option method=gear reltol=1e-4 noopiter
echo "first sample clock edge at $first s"
let tstop = ts1 + STOP_NS
echo "first_edge_s = $first"

* run the level sequence
tran 5p $&tstop 0 10p
wrdata aperture.txt v(s) v(ckc) v(hold)
.endc
.end
