* pi_core phase spacing
.include spice/pi_core.sp
.include spice/mux16.sp

* supply pi_core apart from the drivers and loads
vdd vdd 0 pwl(0 0 2n {vdd})
vaux aux 0 pwl(0 0 2n {vdd})
vss vss 0 0

* drive the four-phase clock through kit buffers
vck0 src0 0 pwl(0 0 30p {vdd} 500p {vdd} 530p 0 1n 0) r=0 td=2.5n
vck90 src90 0 pwl(0 0 30p {vdd} 500p {vdd} 530p 0 1n 0) r=0 td=2.75n
vck180 src180 0 pwl(0 0 30p {vdd} 500p {vdd} 530p 0 1n 0) r=0 td=3.0n
vck270 src270 0 pwl(0 0 30p {vdd} 500p {vdd} 530p 0 1n 0) r=0 td=3.25n
xdrv0 ck0 src0 aux vss sg13g2_buf_4
xdrv90 ck90 src90 aux vss sg13g2_buf_4
xdrv180 ck180 src180 aux vss sg13g2_buf_4
xdrv270 ck270 src270 aux vss sg13g2_buf_4

xdut ck0 ck90 ck180 ck270 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss pi_core

* load each phase with a first-level multiplexer gate and its wire
xload0 ph0 aux y0 aux vss mux16_nand
xload1 ph1 aux y1 aux vss mux16_nand
xload2 ph2 aux y2 aux vss mux16_nand
xload3 ph3 aux y3 aux vss mux16_nand
xload4 ph4 aux y4 aux vss mux16_nand
xload5 ph5 aux y5 aux vss mux16_nand
xload6 ph6 aux y6 aux vss mux16_nand
xload7 ph7 aux y7 aux vss mux16_nand
xload8 ph8 aux y8 aux vss mux16_nand
xload9 ph9 aux y9 aux vss mux16_nand
xload10 ph10 aux y10 aux vss mux16_nand
xload11 ph11 aux y11 aux vss mux16_nand
xload12 ph12 aux y12 aux vss mux16_nand
xload13 ph13 aux y13 aux vss mux16_nand
xload14 ph14 aux y14 aux vss mux16_nand
xload15 ph15 aux y15 aux vss mux16_nand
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

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vdd#branch ck0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15

* The steps settle to within 0.2 ps by 6 ns at slow_cold, the slowest corner,
* so the phases are measured from 7 ns.
echo "pi_phases: simulating 9 ns"
tran 2p 9.1n 0 20p

* find the threshold
let supply = -1
meas tran supply find v(vdd) at=7n
if supply < 0.9
  echo "pi_phases: supply not up"
  quit 1
end
let half = supply / 2

* time the first ph0 rise
let t0 = -1
meas tran t0 when v(ph0)=$&half rise=1 td=7n
if t0 < 0
  echo "pi_phases: ph0 has no rising edge"
  quit 1
end

* time the other phases over one period
let times = vector(17)
let times[0] = t0
let tlast = t0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tk = -1
  meas tran tk when v(ph$k)=$&half rise=1 td=$&tlast
  if tk < 0
    echo "pi_phases: ph$k has no rising edge"
    quit 1
  end
  let times[$k] = tk
  let tlast = tk
end
let tnext = -1
meas tran tnext when v(ph0)=$&half rise=1 td=$&tlast
if tnext < 0
  echo "pi_phases: ph0 has no second rising edge"
  quit 1
end
let times[16] = tnext
let period = tnext - t0

* report the steps
let steps = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let steps[$k] = (times[$k + 1] - times[$k]) * 1e12
end
let smin = vecmin(steps)
let smax = vecmax(steps)
let serr = max(abs(smax - 62.5), abs(smin - 62.5))
echo "step_min_ps = $&smin"
echo "step_max_ps = $&smax"
echo "step_error_ps = $&serr"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sk = steps[$k]
  echo "step{$k}_ps = $&sk"
end

* time each phase's fall before its rise for the duty cycle
let duty = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tfall = -1
  let tfrom = times[$k] - 0.9 * period
  meas tran tfall when v(ph$k)=$&half fall=1 td=$&tfrom
  if tfall < 0
    echo "pi_phases: ph$k has no falling edge"
    quit 1
  end
  let duty[$k] = (1 - (times[$k] - tfall) / period) * 100
end
let dmin = vecmin(duty)
let dmax = vecmax(duty)
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"

* report the delay from the ck0 pin
let tck = -1
let tfrom = t0 - 1e-9
meas tran tck when v(ck0)=$&half rise=1 td=$&tfrom
if tck < 0
  echo "pi_phases: ck0 has no rising edge"
  quit 1
end
let delay = (t0 - tck) * 1e12
echo "delay_ps = $&delay"

* report pi_core power over one period
let iavg = 0
meas tran iavg avg i(vdd) from=$&t0 to=$&tnext
let power = -iavg * supply * 1e3
echo "power_mw = $&power"
.endc
.end
