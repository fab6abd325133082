* th start-up state

* start the boosted nodes of th discharged
* They reach the supply only through switches that are off at zero supply, and Newton can
* settle them on a false point with the bottom plate below ground, which draws current from the pin.
.ic v(xth.bottom_sw)=0 v(xth.top_sw)=0 v(xth.gate_sw)=0 v(xth.control_sw)=0 v(xth.pull_sw)=0
+ v(xth.bottom_vth)=0 v(xth.top_vth)=0 v(xth.gate_vth)=0 v(xth.control_vth)=0 v(xth.pull_vth)=0
