* rootsel
.subckt rootsel root_d q y root load vdd vss

* qualifier complement
XMqbp qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, q is the divider node itself
XMqbn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* load clock, high while y is low and q is high
XMg1p gx y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide series pair, the load clock rise sets the root timing
XMg2p load qb gx vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg1n load y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the load pulse, and with it opens the select registers, promptly
XMg2n load qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* complement of the load clock, built from y in parallel so that it falls with load's rise
XMybp yb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives gb's NAND promptly, the rising root follows it
XMybn yb y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh1p gb yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2p gb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh1n gb yb hx vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast fall, it opens the PMOS half of the output stage
XMh2n hx q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master clock, a delayed copy that keeps the master's gates off the load clock
* The master closes two inverters after load rises, which is safe because root_d holds
* for about a nanosecond after every load.
XMl1p ld1 load vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMl1n ld1 load vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl2p ld2 ld1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2n ld2 ld1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master, clocked inverter open while load is low
XMa1p ax1 ld2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ settles m on the wide output stage well inside the setup time
XMa2p m root_d ax1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2n m root_d ax2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1n ax2 ld1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk1p kx1 ld1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, closed while load is high
XMk2p m mb kx1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2n m mb kx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk1n kx2 ld2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, clocked inverter open while load is high, driving root itself
* The output stage and gb's inverter are sized so that the root lands inside the window at
* fast_cold, where it comes early, and at slow_cold, where it comes late.
* The clock devices sit next to the output, so that the data devices have already set
* the inner nodes when load rises and the root switches one gate after it.
XMc2p cx1 m vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ drives the root select and its inverter in mux16
XMc1p root gb cx1 vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMc1n root load cx2 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMc2n cx2 m vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMr1p rb root vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1n rb root vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Clock the keeper from load and its plain complement, not from gb. At power-up q can
* float at mid-supply until y first rises, and gb with it, which left root undriven at
* mid-supply and y stopped.
XMj1p jx1 load vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, closed while load is low
XMj2p root rb jx1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj2n root rb jx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMj1n jx2 ld1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends rootsel
