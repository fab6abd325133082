* comparator kickback
.include spice/sa_latch.sp
.include spice/sr_latch.sp
.include spice/vthcap.sp

* ramp the supply and strobe every 2 ns
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vck cksrc 0 pulse(0 {vdd} 4n 40p 40p 960p 2n)
xbck ckc cksrc vdd vss sg13g2_buf_4

* hold a sample on its own capacitor and the threshold on the pin capacitor
* Both start charged, since the bench resistors would take too long to charge them.
vin insrc 0 0.6
rin insrc hold 10k
xch hold vss cap_cmim w=12.9u l=12.9u
vvth vthsrc 0 0.6
rvth vthsrc vth 1k
xvthc vth vdd vss vthcap
.ic v(hold)=0.6 v(vth)=0.6

* hold code 16 with calibration off
vhi one 0 pwl(0 0 2n {vdd})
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
save v(hold) v(vth) v(ckc) v(outp) v(outn) v(vdd)
tran 10p 7.5n
meas tran vsup find v(vdd) at=3n
let vhalf = vsup/2
* read both inputs before the second strobe, at the decision and 300 ps after it
meas tran tstrobe when v(ckc)=$&vhalf rise=2
let tbefore = tstrobe - 20e-12
let split = abs(v(outp)-v(outn))
let tdecide = -1
meas tran tdecide when split=$&vhalf rise=1 from=$&tstrobe
if tdecide < tstrobe
  echo "error: no decision"
  quit 1
end
let tlate = tstrobe + 300e-12
meas tran inp0 find v(hold) at=$&tbefore
meas tran inn0 find v(vth) at=$&tbefore
meas tran inp1 find v(hold) at=$&tdecide
meas tran inn1 find v(vth) at=$&tdecide
meas tran inp2 find v(hold) at=$&tlate
meas tran inn2 find v(vth) at=$&tlate
let kick_inp = (inp1 - inp0)*1000
let kick_inn = (inn1 - inn0)*1000
let kick_inp_late = (inp2 - inp0)*1000
let kick_inn_late = (inn2 - inn0)*1000
let decide = (tdecide - tstrobe)*1e12
echo "decision_ps = $&decide"
echo "kick_inp_mv = $&kick_inp"
echo "kick_inn_mv = $&kick_inn"
echo "kick_inp_late_mv = $&kick_inp_late"
echo "kick_inn_late_mv = $&kick_inn_late"
.endc
.end
