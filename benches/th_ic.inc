* th start-up state

* start the boosted nodes of th discharged
* They reach the supply only through switches that are off at zero supply, and Newton can
* settle them on a false point with the bottom plate below ground, which draws current from the pin.
.ic v(xth.bottom_sw)=0 v(xth.top_sw)=0 v(xth.gate_sw)=0 v(xth.control_sw)=0 v(xth.pull_sw)=0
+ v(xth.bottom_vth)=0 v(xth.top_vth)=0 v(xth.gate_vth)=0 v(xth.control_vth)=0 v(xth.pull_vth)=0

* start the hold capacitor discharged
* At zero supply it sits between switches that are off, and in the hold testbench at
* slow_cold Newton found no point for it without ngspice's transient fallback.
.ic v(hold)=0
