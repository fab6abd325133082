* sampclk
.subckt sampclk y s q ckc ckl vdd vss

* clock buffer, light on the multiplexer root
XMi1p yn y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1n yn y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p yc yn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ four clocked devices of the divider
XMi2n yc yn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* true single-phase divider flop, toggling on each rising y
* Its output node q is also given out, lightly loaded, as the qualifier of rootsel's load
* clock. q settles long before s, which carries th's switches and the strobe line.
XMa1p a1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa2p x yc a1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1n x q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1p w yc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMb1n w x b1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fast evaluation of w on the rising y
XMb2n b1 yc vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMc1p q w vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the output stages
XMc1n q yc cx vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMc2n cx w vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* keeper on q while y is low
* q floats in that phase. At power-up y stays low until rootsel has a defined root, which
* needs a defined q, so q and root sat at mid-supply for up to 11 ns after the clocks
* started at slow_cold. With x the keeper closes a latch on q that settles it from any level.
XMk1p kx1 x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, it only holds q while q's own stages are off
XMk2p q yc kx1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2n q yn kx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk1n kx2 x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sample clock driver
* Take s through two stages so that its falling edge, and with it the rising ckl, follow
* the divider's fast edge. The logic's outputs then settle well ahead of the next root load.
XMo1p sb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMo1n sb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMo2p s sb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ both switch drivers of th and the strobe line
XMo2n s sb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* logic clock, the complement of s
XMl1p ckl q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ root of the logic clock tree
XMl1n ckl q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* strobe delay line
XMd1p d1 s vdd vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slightly long channel sets the strobe delay
XMd1n d1 s vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd5p d3 d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMd5n d3 d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd6p ckc d3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ comparator tail and reset devices
XMd6n ckc d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sampclk
