* sa_latch start-up state

* start the trim chains discharged
* The nodes between the series capacitors of the trim banks have no DC path, on silicon as
* here, so the operating point holds them at 0 V as the unpowered chip leaves them.
.ic v(xsa.trimp0_1)=0 v(xsa.trimp0_2)=0 v(xsa.trimp0_3)=0 v(xsa.trimp0_4)=0 v(xsa.trimp1_1)=0 v(xsa.trimp1_2)=0
+ v(xsa.trimp1_3)=0 v(xsa.trimp1_4)=0 v(xsa.trimp2_1)=0 v(xsa.trimp2_2)=0 v(xsa.trimp2_3)=0 v(xsa.trimp2_4)=0
+ v(xsa.trimp3_1)=0 v(xsa.trimp3_2)=0 v(xsa.trimp3_3)=0 v(xsa.trimp3_4)=0 v(xsa.trimp4_1)=0 v(xsa.trimp4_2)=0
+ v(xsa.trimp4_3)=0 v(xsa.trimp4_4)=0 v(xsa.refn0_1)=0 v(xsa.refn0_2)=0 v(xsa.refn0_3)=0 v(xsa.refn0_4)=0
+ v(xsa.refn1_1)=0 v(xsa.refn1_2)=0 v(xsa.refn1_3)=0 v(xsa.refn1_4)=0 v(xsa.refn2_1)=0 v(xsa.refn2_2)=0
+ v(xsa.refn2_3)=0 v(xsa.refn2_4)=0 v(xsa.refn3_1)=0 v(xsa.refn3_2)=0 v(xsa.refn3_3)=0 v(xsa.refn3_4)=0
+ v(xsa.refn4_1)=0 v(xsa.refn4_2)=0 v(xsa.refn4_3)=0 v(xsa.refn4_4)=0 v(xsa.halfp_1)=0 v(xsa.halfp_2)=0
+ v(xsa.halfp_3)=0 v(xsa.halfp_4)=0 v(xsa.halfp_5)=0 v(xsa.halfp_6)=0 v(xsa.halfp_7)=0 v(xsa.halfn_1)=0
+ v(xsa.halfn_2)=0 v(xsa.halfn_3)=0 v(xsa.halfn_4)=0 v(xsa.halfn_5)=0 v(xsa.halfn_6)=0 v(xsa.halfn_7)=0
