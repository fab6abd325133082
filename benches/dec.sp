* decision timing
.include spice/sa_latch.sp
.include spice/sr_latch.sp

.param level=0.6 before=0.55

* ramp the supply and strobe every 2 ns
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vck cksrc 0 pulse(0 {vdd} 3n 40p 40p 960p 2n)
xbck ckc cksrc vdd vss sg13g2_buf_4

* drive the inputs from 50 ohm
* The second strobe sees the opposite level, so DEC always moves at the third.
vin insrc 0 pwl(0 0 2n {level} 4.5n {level} 4.52n {before} 6.5n {before} 6.52n {level})
rin insrc hold 50
vvth vth 0 pwl(0 0 2n 0.6)

* hold code 16 with calibration off
vone one 0 pwl(0 0 2n {vdd})
xbt0 t0 vss vdd vss sg13g2_buf_2
xbt1 t1 vss vdd vss sg13g2_buf_2
xbt2 t2 vss vdd vss sg13g2_buf_2
xbt3 t3 vss vdd vss sg13g2_buf_2
xbt4 t4 one vdd vss sg13g2_buf_2
xbcal cal vss vdd vss sg13g2_buf_2

* load the comparator as in the IP
xsa hold vth ckc t0 t1 t2 t3 t4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch
xdl decb dec vdd vss sg13g2_buf_2

.include benches/sa_ic.inc

.control
set num_threads=1
option method=gear reltol=1e-4
save v(ckc) v(dec) v(vdd)

* search the trip point to 0.04 mV
set low = 0.56
set high = 0.64
repeat 11
  let middle = ($low + $high)/2
  set level = $&middle
  alterparam level = $level
  reset
  tran 10p 8n
  meas tran held find v(dec) at=7.9n
  if held > 0.5
    set high = $level
  else
    set low = $level
  end
end
let trip = ($low + $high)/2
set trip = $&trip
let offset = ($trip - 0.6)*1000
echo "comparator_offset_mv = $&offset"

* time DEC from the strobe at three overdrives
foreach over 0.5 2 10
  let level = $trip + $over*1e-3
  alterparam level = $&level
  alterparam before = 0.5
  reset
  tran 10p 8n
  meas tran vsup find v(vdd) at=2.5n
  let vhalf = vsup/2
  let tstrobe = -1
  meas tran tstrobe when v(ckc)=$&vhalf rise=1 from=6.9n
  let tdec = -1
  meas tran tdec when v(dec)=$&vhalf rise=1 from=6.9n
  if tdec < tstrobe
    echo "error: DEC did not rise"
    quit 1
  end
  let delay = (tdec - tstrobe)*1e12
  echo "overdrive $over mV, DEC after $&delay ps"
  if $over = 0.5
    echo "dec_delay_small_ps = $&delay"
  end
  if $over = 10
    echo "dec_delay_large_ps = $&delay"
  end
end
.endc
.end
