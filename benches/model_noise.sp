* casweep model hold capacitor noise

* supplies and inputs, th tracking sw at 0.6 V
vdd vdd 0 {vdd}
vss vss 0 0
vsw swsrc 0 0.6 ac 1
rsw swsrc sw 50
vvth vthsrc 0 0.6
rvth vthsrc vth 200
xvc vth vdd vss vthcap
vlow low 0 0
xbs s low vdd vss sg13g2_buf_4
xbcal cal low vdd vss sg13g2_buf_2
xbck ckc low vdd vss sg13g2_buf_2
xbt0 t0 low vdd vss sg13g2_buf_2
xbt4 t4 vdd vdd vss sg13g2_buf_2

* track with the comparator as load
xth sw vth cal s hold vdd vss th
xsa hold vth ckc t0 t0 t0 t0 t4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch

.control
set num_threads=1
* Keep the sparse solver, because KLU breaks .noise. The shunts give the series trim
* capacitors of sa_latch a DC path, and the 1 Hz start keeps every pole of the tracking
* switch, which the operating point leaves only weakly on, inside the integral.
option rshunt=1e12
op
print v(hold) v(sw) v(xth.gate_sw)
noise v(hold) vsw dec 20 1 1e12
setplot noise2
print onoise_total
.endc
.end
