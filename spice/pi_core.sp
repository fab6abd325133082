* pi_core
.subckt pi_core ck0 ck90 ck180 ck270 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss
* Node suffixes give the rising phase in 22.5 degree steps counted from ph0.
* Every stage inverts, so ph0 comes from fine8, mid0, in8 and so from ck0.

* buffer the clocks
* Each buffer drives stage 1 through an rppd resistor, so that the input slew
* is set by resistance and gate capacitance, which move much less over the
* corners than drive strength.
XMPIN0 drive0 ck180 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u ; strong, so the resistor sets the slew
XMNIN0 drive0 ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, because the spread of its on-resistance in series with the resistor moves the phases
XRIN0 drive0 in0 vss rppd w=0.5u l=8u b=0 ; about 4.3 kohm, because a slower input barely swings stage 1 at slow_cold
XMPIN4 drive4 ck270 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNIN4 drive4 ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRIN4 drive4 in4 vss rppd w=0.5u l=8u b=0
XMPIN8 drive8 ck0 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNIN8 drive8 ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRIN8 drive8 in8 vss rppd w=0.5u l=8u b=0
XMPIN12 drive12 ck90 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNIN12 drive12 ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRIN12 drive12 in12 vss rppd w=0.5u l=8u b=0

* mix pairs into 45 degree phases
* The rising edge of a mixed phase is set by the leading half's PMOS against
* the lagging half's NMOS, whose ratio drifts with process, supply and
* temperature. The lagging NMOS is kept narrow, so that this fight sets little
* of the edge, and the leading PMOS is sized to centre it.
XMPMID0A mid0 in8 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u ; pass-through pair, P ratio and size tuned with the ring
XMNMID0A mid0 in8 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID0B mid0 in8 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID0B mid0 in8 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID2A mid2 in8 vdd vdd sg13_lv_pmos w=4.3u l=0.13u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u ; leading input, wider PMOS centres the rising mixed edge
XMNMID2A mid2 in8 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID2B mid2 in12 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID2B mid2 in12 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; lagging input, narrow so that the fight moves the edge little over the corners
XMPMID4A mid4 in12 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID4A mid4 in12 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID4B mid4 in12 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID4B mid4 in12 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID6A mid6 in12 vdd vdd sg13_lv_pmos w=4.3u l=0.13u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u
XMNMID6A mid6 in12 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID6B mid6 in0 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID6B mid6 in0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPMID8A mid8 in0 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID8A mid8 in0 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID8B mid8 in0 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID8B mid8 in0 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID10A mid10 in0 vdd vdd sg13_lv_pmos w=4.3u l=0.13u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u
XMNMID10A mid10 in0 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID10B mid10 in4 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID10B mid10 in4 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPMID12A mid12 in4 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID12A mid12 in4 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID12B mid12 in4 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID12B mid12 in4 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID14A mid14 in4 vdd vdd sg13_lv_pmos w=4.3u l=0.13u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u
XMNMID14A mid14 in4 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMPMID14B mid14 in8 vdd vdd sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.241p ad=1.241p ps=7.98u pd=7.98u
XMNMID14B mid14 in8 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* mix pairs into 22.5 degree phases
* The timed edge here falls, set by the leading half's NMOS against the
* lagging half's PMOS. Where the leading input is a stage 1 mixed phase, its
* slow edge leaves that fight to decide the timing, so the lagging PMOS there
* is about half width.
XMPFINE0A fine0 mid8 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u ; also the load that slows the stage 1 edges
XMNFINE0A fine0 mid8 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE0B fine0 mid8 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE0B fine0 mid8 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE1A fine1 mid8 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE1A fine1 mid8 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u ; narrower than pass-through, which centres the falling mixed edge at slow_cold
XMPFINE1B fine1 mid10 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u ; on a stage 1 mixed phase, 8 % wider because its slower edge weighs less at fast_cold
XMNFINE1B fine1 mid10 vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMPFINE2A fine2 mid10 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE2A fine2 mid10 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE2B fine2 mid10 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE2B fine2 mid10 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE3A fine3 mid10 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE3A fine3 mid10 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u ; as wide as a pass-through half
XMPFINE3B fine3 mid12 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; half width, which holds ph11 within 6 ps of centre from ss at -40 C to ff at 125 C
XMNFINE3B fine3 mid12 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE4A fine4 mid12 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE4A fine4 mid12 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE4B fine4 mid12 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE4B fine4 mid12 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE5A fine5 mid12 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE5A fine5 mid12 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE5B fine5 mid14 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE5B fine5 mid14 vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMPFINE6A fine6 mid14 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE6A fine6 mid14 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE6B fine6 mid14 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE6B fine6 mid14 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE7A fine7 mid14 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE7A fine7 mid14 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE7B fine7 mid0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNFINE7B fine7 mid0 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE8A fine8 mid0 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE8A fine8 mid0 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE8B fine8 mid0 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE8B fine8 mid0 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE9A fine9 mid0 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE9A fine9 mid0 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE9B fine9 mid2 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE9B fine9 mid2 vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMPFINE10A fine10 mid2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE10A fine10 mid2 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE10B fine10 mid2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE10B fine10 mid2 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE11A fine11 mid2 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE11A fine11 mid2 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE11B fine11 mid4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNFINE11B fine11 mid4 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE12A fine12 mid4 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE12A fine12 mid4 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE12B fine12 mid4 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE12B fine12 mid4 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE13A fine13 mid4 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE13A fine13 mid4 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMPFINE13B fine13 mid6 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE13B fine13 mid6 vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMPFINE14A fine14 mid6 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE14A fine14 mid6 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE14B fine14 mid6 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMNFINE14B fine14 mid6 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE15A fine15 mid6 vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u
XMNFINE15A fine15 mid6 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMPFINE15B fine15 mid8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNFINE15B fine15 mid8 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u

* buffer the phases out
XMPOUT0 ph0 fine8 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives one multiplexer gate and its wire, 0.16 um long against the length spread, which dominated at 0.13 um
XMNOUT0 ph0 fine8 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter wider than before, which pulls the high time towards half the period at slow_cold
XMPOUT1 ph1 fine9 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT1 ph1 fine9 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT2 ph2 fine10 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT2 ph2 fine10 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT3 ph3 fine11 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT3 ph3 fine11 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT4 ph4 fine12 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT4 ph4 fine12 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT5 ph5 fine13 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT5 ph5 fine13 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT6 ph6 fine14 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT6 ph6 fine14 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT7 ph7 fine15 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT7 ph7 fine15 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT8 ph8 fine0 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT8 ph8 fine0 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT9 ph9 fine1 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT9 ph9 fine1 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT10 ph10 fine2 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT10 ph10 fine2 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT11 ph11 fine3 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT11 ph11 fine3 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT12 ph12 fine4 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT12 ph12 fine4 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT13 ph13 fine5 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT13 ph13 fine5 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT14 ph14 fine6 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT14 ph14 fine6 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOUT15 ph15 fine7 vdd vdd sg13_lv_pmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOUT15 ph15 fine7 vss vss sg13_lv_nmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tie stage 1 neighbours in a ring
XRMID0 mid0 mid2 vss rppd w=0.5u l=8u b=0 ; about 4.3 kohm, because a stronger ring pulls the mixed phases early at slow_cold
XRMID2 mid2 mid4 vss rppd w=0.5u l=8u b=0
XRMID4 mid4 mid6 vss rppd w=0.5u l=8u b=0
XRMID6 mid6 mid8 vss rppd w=0.5u l=8u b=0
XRMID8 mid8 mid10 vss rppd w=0.5u l=8u b=0
XRMID10 mid10 mid12 vss rppd w=0.5u l=8u b=0
XRMID12 mid12 mid14 vss rppd w=0.5u l=8u b=0
XRMID14 mid14 mid0 vss rppd w=0.5u l=8u b=0

* tie stage 2 neighbours in a ring
XRFINE0 fine0 fine1 vss rppd w=1u l=2.81u b=0 ; about 0.8 kohm, the most even steps over the corners, 1 um wide to halve the mismatch of a 0.5 um resistor
XRFINE1 fine1 fine2 vss rppd w=1u l=2.81u b=0
XRFINE2 fine2 fine3 vss rppd w=1u l=2.81u b=0
XRFINE3 fine3 fine4 vss rppd w=1u l=2.81u b=0
XRFINE4 fine4 fine5 vss rppd w=1u l=2.81u b=0
XRFINE5 fine5 fine6 vss rppd w=1u l=2.81u b=0
XRFINE6 fine6 fine7 vss rppd w=1u l=2.81u b=0
XRFINE7 fine7 fine8 vss rppd w=1u l=2.81u b=0
XRFINE8 fine8 fine9 vss rppd w=1u l=2.81u b=0
XRFINE9 fine9 fine10 vss rppd w=1u l=2.81u b=0
XRFINE10 fine10 fine11 vss rppd w=1u l=2.81u b=0
XRFINE11 fine11 fine12 vss rppd w=1u l=2.81u b=0
XRFINE12 fine12 fine13 vss rppd w=1u l=2.81u b=0
XRFINE13 fine13 fine14 vss rppd w=1u l=2.81u b=0
XRFINE14 fine14 fine15 vss rppd w=1u l=2.81u b=0
XRFINE15 fine15 fine0 vss rppd w=1u l=2.81u b=0
.ends pi_core
