* casweep_core start-up state

* start the hold capacitor discharged
* At zero supply it sits between switches that are off, and in one slow_cold mismatch
* sample of the steps testbench Newton found no point for it without ngspice's transient
* fallback.
.ic v(xdut.xcore.hold)=0

* start the boosted nodes of th discharged
* They reach the supply only through switches that are off at zero supply, and Newton can
* settle them on a false point with the bottom plate below ground.
.ic v(xdut.xcore.xth.bottom_sw)=0 v(xdut.xcore.xth.top_sw)=0 v(xdut.xcore.xth.gate_sw)=0
+ v(xdut.xcore.xth.control_sw)=0 v(xdut.xcore.xth.pull_sw)=0 v(xdut.xcore.xth.bottom_vth)=0
+ v(xdut.xcore.xth.top_vth)=0 v(xdut.xcore.xth.gate_vth)=0 v(xdut.xcore.xth.control_vth)=0
+ v(xdut.xcore.xth.pull_vth)=0

* start the trim chains discharged
* The nodes between the series capacitors of the trim banks have no DC path, on silicon as
* here, so the operating point holds them at 0 V as the unpowered chip leaves them.
.ic v(xdut.xcore.xsa.trimp0_1)=0 v(xdut.xcore.xsa.trimp0_2)=0 v(xdut.xcore.xsa.trimp0_3)=0
+ v(xdut.xcore.xsa.trimp0_4)=0 v(xdut.xcore.xsa.trimp1_1)=0 v(xdut.xcore.xsa.trimp1_2)=0
+ v(xdut.xcore.xsa.trimp1_3)=0 v(xdut.xcore.xsa.trimp1_4)=0 v(xdut.xcore.xsa.trimp2_1)=0
+ v(xdut.xcore.xsa.trimp2_2)=0 v(xdut.xcore.xsa.trimp2_3)=0 v(xdut.xcore.xsa.trimp2_4)=0
+ v(xdut.xcore.xsa.trimp3_1)=0 v(xdut.xcore.xsa.trimp3_2)=0 v(xdut.xcore.xsa.trimp3_3)=0
+ v(xdut.xcore.xsa.trimp3_4)=0 v(xdut.xcore.xsa.trimp4_1)=0 v(xdut.xcore.xsa.trimp4_2)=0
+ v(xdut.xcore.xsa.trimp4_3)=0 v(xdut.xcore.xsa.trimp4_4)=0 v(xdut.xcore.xsa.refn0_1)=0
+ v(xdut.xcore.xsa.refn0_2)=0 v(xdut.xcore.xsa.refn0_3)=0 v(xdut.xcore.xsa.refn0_4)=0
+ v(xdut.xcore.xsa.refn1_1)=0 v(xdut.xcore.xsa.refn1_2)=0 v(xdut.xcore.xsa.refn1_3)=0
+ v(xdut.xcore.xsa.refn1_4)=0 v(xdut.xcore.xsa.refn2_1)=0 v(xdut.xcore.xsa.refn2_2)=0
+ v(xdut.xcore.xsa.refn2_3)=0 v(xdut.xcore.xsa.refn2_4)=0 v(xdut.xcore.xsa.refn3_1)=0
+ v(xdut.xcore.xsa.refn3_2)=0 v(xdut.xcore.xsa.refn3_3)=0 v(xdut.xcore.xsa.refn3_4)=0
+ v(xdut.xcore.xsa.refn4_1)=0 v(xdut.xcore.xsa.refn4_2)=0 v(xdut.xcore.xsa.refn4_3)=0
+ v(xdut.xcore.xsa.refn4_4)=0 v(xdut.xcore.xsa.halfp_1)=0 v(xdut.xcore.xsa.halfp_2)=0
+ v(xdut.xcore.xsa.halfp_3)=0 v(xdut.xcore.xsa.halfp_4)=0 v(xdut.xcore.xsa.halfp_5)=0
+ v(xdut.xcore.xsa.halfp_6)=0 v(xdut.xcore.xsa.halfp_7)=0 v(xdut.xcore.xsa.halfn_1)=0
+ v(xdut.xcore.xsa.halfn_2)=0 v(xdut.xcore.xsa.halfn_3)=0 v(xdut.xcore.xsa.halfn_4)=0
+ v(xdut.xcore.xsa.halfn_5)=0 v(xdut.xcore.xsa.halfn_6)=0 v(xdut.xcore.xsa.halfn_7)=0
