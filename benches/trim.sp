* trim bench
.include spice/th.sp
.include spice/sa_latch.sp
.include spice/sr_latch.sp
.include spice/vthcap.sp
.include spice/sampclk.sp

.param code=16 level=0.6 before=0.2 tbase=3.8n

* ramp the supply and clock the divider
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vclk yin 0 pulse(0 {vdd} 1.5n 40p 40p 460p 1n)
xyb y yin vdd vss sg13g2_buf_4
xclk y s q ckc ckl vdd vss sampclk
cq q 0 2f

* hold sw at the test level, with one low sample that clears the decision first
vsw swsrc 0 pwl(0 0 1n {level} {tbase+0.5n} {level} {tbase+0.52n} {before} {tbase+2.5n} {before} {tbase+2.52n} {level})
rsw swsrc sw 50

* drive the threshold pin
* The pin starts charged, since its 11.6 ns time constant would otherwise outlast the run.
vvth vthsrc 0 0.6
rvth vthsrc vth 1k
xvthc vth vdd vss vthcap
.ic v(vth)=0.6

* set the code through the logic's buffers, calibration off
vcal calsrc 0 0
xbcal cal calsrc vdd vss sg13g2_buf_2
vt0 t0src 0 pwl(0 0 1n {vdd*(code-2*floor(code/2))})
vt1 t1src 0 pwl(0 0 1n {vdd*(floor(code/2)-2*floor(code/4))})
vt2 t2src 0 pwl(0 0 1n {vdd*(floor(code/4)-2*floor(code/8))})
vt3 t3src 0 pwl(0 0 1n {vdd*(floor(code/8)-2*floor(code/16))})
vt4 t4src 0 pwl(0 0 1n {vdd*floor(code/16)})
xbt0 t0 t0src vdd vss sg13g2_buf_2
xbt1 t1 t1src vdd vss sg13g2_buf_2
xbt2 t2 t2src vdd vss sg13g2_buf_2
xbt3 t3 t3src vdd vss sg13g2_buf_2
xbt4 t4 t4src vdd vss sg13g2_buf_2

* connect the front end
xth sw vth cal s hold vdd vss th
xsa hold vth ckc t0 t1 t2 t3 t4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch
xdl decb dec vdd vss sg13g2_buf_2

.include benches/th_ic.inc

.include benches/sa_ic.inc

.control
set num_threads=1
* The default reltol takes a third of the run time and moved the step by 0.04 mV at typ
* and slow_cold.
option method=gear noopiter
save v(s) v(ckc) v(ckl) v(dec) v(vdd)

* find the divider phase
tran 20p 4n
meas tran vsup find v(vdd) at=3.9n
let vhalf = vsup/2
let ts1 = -1
meas tran ts1 when v(s)=$&vhalf rise=1 from=2n
if ts1 < 0
  echo "error: no rising edge on s"
  quit 1
end
set first = $&ts1
set supply = $&vsup
let tstop = ts1 + 6.3e-9
set stop = $&tstop
let tlook = ts1 + 3.6e-9
set look = $&tlook
echo "first sample clock edge at $first s"
set slowest = 0
set slowest_level = 0
set slowest_margin = 0

* search the sw trip point at codes 16, 0 and 31
* Each level is a fresh run from the supply ramp, with the sources altered in place so that no
* reset reloads the kit's models. The decision is read at the falling logic clock after the
* third sample, where the logic captures it, and DEC's arrival is timed from the strobe.
* The end codes lie 29 to 96 mV from code 16 for steps of 1.8 to 6 mV, so six halvings of an
* 80 mV window find them to 0.6 mV, which sets the step to 0.04 mV.
foreach code 16 0 31
  if $code = 16
    set low = 0.536
    set high = 0.664
    set halvings = 7
  end
  if $code = 0
    let bound = $trip16 - 0.100
    set low = $&bound
    let bound = $trip16 - 0.020
    set high = $&bound
    set halvings = 6
  end
  if $code = 31
    let bound = $trip16 + 0.020
    set low = $&bound
    let bound = $trip16 + 0.100
    set high = $&bound
    set halvings = 6
  end
  let drive = $supply*($code - 2*floor($code/2))
  alter @vt0[pwl] = [ 0 0 1e-9 $&drive ]
  let drive = $supply*(floor($code/2) - 2*floor($code/4))
  alter @vt1[pwl] = [ 0 0 1e-9 $&drive ]
  let drive = $supply*(floor($code/4) - 2*floor($code/8))
  alter @vt2[pwl] = [ 0 0 1e-9 $&drive ]
  let drive = $supply*(floor($code/8) - 2*floor($code/16))
  alter @vt3[pwl] = [ 0 0 1e-9 $&drive ]
  let drive = $supply*floor($code/16)
  alter @vt4[pwl] = [ 0 0 1e-9 $&drive ]
  set halving = 0
  while $halving < $halvings
    let next = $halving + 1
    set halving = $&next
    let middle = ($low + $high)/2
    set level = $&middle
    let low_start = $first + 0.5e-9
    let low_set = $first + 0.52e-9
    let high_start = $first + 2.5e-9
    let high_set = $first + 2.52e-9
    alter @vsw[pwl] = [ 0 0 1e-9 $level $&low_start $level $&low_set 0.2 $&high_start 0.2 $&high_set $level ]
    tran 20p $stop
    meas tran vsup find v(vdd) at=1.5n
    let vhalf = vsup/2
    let tstrobe = -1
    meas tran tstrobe when v(ckc)=$&vhalf rise=1 from=$look
    let tread = -1
    meas tran tread when v(ckl)=$&vhalf fall=1 from=$&tstrobe
    if tstrobe < 0
      echo "error: no strobe"
      quit 1
    end
    if tread < tstrobe
      echo "error: no logic clock edge after the strobe"
      quit 1
    end
    meas tran decision find v(dec) at=$&tread
    if decision > vhalf
      set high = $level
      let arrival = -1
      meas tran arrival when v(dec)=$&vhalf rise=1 from=$&tstrobe
      if $code = 16
        if arrival > tstrobe
          let delay = (arrival - tstrobe)*1e12
          let margin = (tread - arrival)*1e12
          if delay > $slowest
            set slowest = $&delay
            set slowest_margin = $&margin
            set slowest_level = $level
          end
        end
      end
      echo "code $code level $level V decides 1"
    else
      set low = $level
      echo "code $code level $level V decides 0"
    end
  end
  let trip = ($low + $high)/2
  set trip$code = $&trip
  echo "code $code trip point $&trip V"
end

let offset = ($trip16 - 0.6)*1000
let lsb = ($trip31 - $trip0)*1000/31
let lower = ($trip0 - 0.6)*1000
let upper = ($trip31 - 0.6)*1000
let over = ($slowest_level - $trip16)*1000
echo "offset_untrimmed_mv = $&offset"
let lsb_low = ($trip16 - $trip0)*1000/16
let lsb_high = ($trip31 - $trip16)*1000/15
echo "trim_lsb_mv = $&lsb"
echo "trim_lsb_low_mv = $&lsb_low"
echo "trim_lsb_high_mv = $&lsb_high"
echo "trip_code0_mv = $&lower"
echo "trip_code31_mv = $&upper"
echo "dec_delay_max_ps = $slowest"
echo "dec_margin_ps = $slowest_margin"
echo "dec_delay_overdrive_mv = $&over"
.endc
.end

