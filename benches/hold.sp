* hold bench
.include spice/th.sp
.include spice/sa_latch.sp
.include spice/sr_latch.sp
.include spice/vthcap.sp
.include spice/sampclk.sp

.param tbase=3.8n

* ramp the supply and clock the divider
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vclk yin 0 pulse(0 {vdd} 2.5n 40p 40p 460p 1n)
xyb y yin vdd vss sg13g2_buf_4
xclk y s q ckc ckl vdd vss sampclk
cq q 0 2f

* step sw while th holds, so every track sees a new level
vsw swsrc 0 pwl(0 0 2n 0.6 {tbase+0.5n} 0.6 {tbase+0.52n} 0.6 {tbase+2.5n} 0.6 {tbase+2.52n} 0.6 {tbase+4.5n} 0.6 {tbase+4.52n} 0.6 {tbase+6.5n} 0.6 {tbase+6.52n} 0.6 {tbase+8.5n} 0.6 {tbase+8.52n} 0.2 {tbase+10.5n} 0.2 {tbase+10.52n} 0.6 {tbase+12.5n} 0.6 {tbase+12.52n} 0.3 {tbase+14.5n} 0.3 {tbase+14.52n} 0.9 {tbase+16.5n} 0.9 {tbase+16.52n} 0.4 {tbase+18.5n} 0.4 {tbase+18.52n} 0.8 {tbase+20.5n} 0.8 {tbase+20.52n} 0.5 {tbase+22.5n} 0.5 {tbase+22.52n} 0.7 {tbase+24.5n} 0.7 {tbase+24.52n} 0.2 {tbase+26.5n} 0.2 {tbase+26.52n} 1.0)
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
save v(s) v(ckc) v(hold) v(vdd) v(sw) v(vth) v(cal) v(vss) v(xth.bottom_sw) v(xth.bottom_vth) v(xth.caln) v(xth.control_sw) v(xth.control_vth) v(xth.gate_sw) v(xth.gate_vth) v(xth.kick_sw) v(xth.kick_vth) v(xth.pull_sw) v(xth.pull_vth) v(xth.series_sw) v(xth.series_vth) v(xth.top_sw) v(xth.top_vth) v(xth.track_sw) v(xth.track_vth) v(xth.vth_switch)

* find the divider phase
* The divider starts in either state, so the sw steps are placed from its first edge. Options
* are set again after reset, and noopiter keeps the second operating point from a false solution.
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
let tstop = ts1 + 28.5e-9

* run the level sequence
tran 20p $&tstop
let ts1 = $first
meas tran vsup find v(vdd) at=4.9n
let vhalf = vsup/2
let levels = vector(15)
let levels[0] = 0.6
let levels[1] = 0.6
let levels[2] = 0.6
let levels[3] = 0.6
let levels[4] = 0.6
let levels[5] = 0.2
let levels[6] = 0.6
let levels[7] = 0.3
let levels[8] = 0.9
let levels[9] = 0.4
let levels[10] = 0.8
let levels[11] = 0.5
let levels[12] = 0.7
let levels[13] = 0.2
let levels[14] = 1.0

* read the hold node just before each strobe
let errors = vector(15)
let j = 0
while j < 15
  let tsample = ts1 + 2e-9*j
  let tstrobe = -1
  meas tran tstrobe when v(ckc)=$&vhalf rise=1 from=$&tsample
  if tstrobe < tsample
    echo "error: no strobe after sample $&j"
    quit 1
  end
  let tread = tstrobe - 10e-12
  meas tran vheld find v(hold) at=$&tread
  let level = levels[j]
  let error = (vheld - level)*1000
  let errors[j] = error
  echo "sample $&j at $&tsample s, level $&level V, error $&error mV"
  let j = j + 1
end

* compare with 0.6 V after 0.6 V
* Samples 0 to 3 charge the bootstrap capacitors and are left out.
let reference = errors[4]
let relative = errors[4,14] - reference
let highest = vecmax(relative)
let lowest = vecmin(relative)
let afterlow = errors[6] - reference
echo "error_ref_mv = $&reference"
echo "error_rel_max_mv = $&highest"
echo "error_rel_min_mv = $&lowest"
echo "error_after_low_mv = $&afterlow"

* find the worst terminal pair in th
let stress = 0
foreach pair v(vth)-v(xth.vth_switch) v(vss)-v(xth.vth_switch) v(s)-v(xth.track_sw) v(xth.track_sw)-v(vss) v(cal)-v(xth.track_sw) v(s)-v(xth.series_sw) v(xth.series_sw)-v(vdd) v(cal)-v(xth.series_sw) v(xth.series_sw)-v(xth.track_sw) v(xth.track_sw)-v(vdd) v(xth.kick_sw)-v(xth.track_sw) v(xth.kick_sw)-v(vss) v(xth.kick_sw)-v(vdd) v(xth.gate_sw)-v(hold) v(xth.gate_sw)-v(sw) v(xth.bottom_sw)-v(xth.gate_sw) v(xth.bottom_sw)-v(sw) v(xth.bottom_sw)-v(vss) v(xth.bottom_sw)-v(xth.kick_sw) v(xth.bottom_sw)-v(xth.top_sw) v(xth.gate_sw)-v(vdd) v(xth.gate_sw)-v(xth.top_sw) v(xth.top_sw)-v(vdd) v(xth.control_sw)-v(xth.top_sw) v(xth.control_sw)-v(xth.gate_sw) v(xth.control_sw)-v(xth.kick_sw) v(xth.bottom_sw)-v(vdd) v(xth.bottom_sw)-v(xth.control_sw) v(xth.pull_sw)-v(vdd) v(xth.control_sw)-v(vdd) v(xth.control_sw)-v(xth.pull_sw) v(xth.bottom_sw)-v(xth.pull_sw) v(xth.bottom_sw)-v(xth.track_sw) v(xth.pull_sw)-v(xth.track_sw) v(hold)-v(xth.vth_switch)
  let across = vecmax(abs($pair))
  if across > stress
    let stress = across
    set worst = "$pair"
  end
end
foreach pair v(s)-v(xth.track_vth) v(xth.track_vth)-v(vss) v(xth.caln)-v(xth.track_vth) v(s)-v(xth.series_vth) v(xth.series_vth)-v(vdd) v(xth.caln)-v(xth.series_vth) v(xth.series_vth)-v(xth.track_vth) v(xth.track_vth)-v(vdd) v(xth.kick_vth)-v(xth.track_vth) v(xth.kick_vth)-v(vss) v(xth.kick_vth)-v(vdd) v(xth.gate_vth)-v(hold) v(xth.gate_vth)-v(xth.vth_switch) v(xth.bottom_vth)-v(xth.gate_vth) v(xth.bottom_vth)-v(xth.vth_switch) v(xth.bottom_vth)-v(vss) v(xth.bottom_vth)-v(xth.kick_vth) v(xth.bottom_vth)-v(xth.top_vth) v(xth.gate_vth)-v(vdd) v(xth.gate_vth)-v(xth.top_vth) v(xth.top_vth)-v(vdd) v(xth.control_vth)-v(xth.top_vth) v(xth.control_vth)-v(xth.gate_vth) v(xth.control_vth)-v(xth.kick_vth) v(xth.bottom_vth)-v(vdd) v(xth.bottom_vth)-v(xth.control_vth) v(xth.pull_vth)-v(vdd) v(xth.control_vth)-v(vdd) v(xth.control_vth)-v(xth.pull_vth) v(xth.bottom_vth)-v(xth.pull_vth) v(xth.bottom_vth)-v(xth.track_vth) v(xth.pull_vth)-v(xth.track_vth)
  let across = vecmax(abs($pair))
  if across > stress
    let stress = across
    set worst = "$pair"
  end
end
foreach pair v(cal)-v(vss) v(cal)-v(xth.caln) v(xth.caln)-v(vss) v(cal)-v(vdd) v(xth.caln)-v(vdd) v(vss)-v(vth) v(hold)-v(vss) v(s)-v(vss) v(s)-v(vdd) v(hold)-v(sw) v(sw)-v(vss) v(vdd)-v(vss)
  let across = vecmax(abs($pair))
  if across > stress
    let stress = across
    set worst = "$pair"
  end
end
echo "worst terminal pair: $worst"
echo "stress_v = $&stress"
.endc
.end
