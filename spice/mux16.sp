* mux16
.subckt mux16_nand a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMna y a x vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 3.1x kit area for matching, stack wide enough that the rising output keeps pace with the falling one
XMnb x b vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends mux16_nand

* Split the pull-down into two half stacks in swapped order, so that both
* inputs see the same delay and odd and even paths stay matched.
.subckt mux16_nandsym a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one PMOS against two parallel stacks, so the halves stay high for 48 to 50 % of the period
XMpb y b vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMna1 y a x1 vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ each half stack as strong as a plain NAND's, so both edges stay balanced
XMnb1 x1 b vss vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnb2 y b x2 vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMna2 x2 a vss vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends mux16_nandsym

* Data enters on the top device of each first NAND.
.subckt mux16_mux2 a b s sb y vdd vss
Xna a sb ua vdd vss mux16_nand
Xnb b s ub vdd vss mux16_nand
Xno ua ub y vdd vss mux16_nandsym
.ends mux16_mux2

.subckt mux16_inv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends mux16_inv

.subckt mux16_clkinv2 a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tapers up from the small inverter on load
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mux16_clkinv2

.subckt mux16_clkinv4 a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the NMOS clock gates of all six slaves, or the PMOS clock gates of the masters
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends mux16_clkinv4

.subckt mux16_clkinv6 a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ the PMOS clock gates of all six slaves
XMn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends mux16_clkinv6

* The root stage is wider and shorter than the tree's, because y carries the divider and
* rootsel, and the root switch must land inside the window at the slow corners.
.subckt mux16_rootnand a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the tree gate, drives the wide output NAND
XMpb y b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMna y a x vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 4x kit area, so the even and odd paths still match
XMnb x b vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
.ends mux16_rootnand

.subckt mux16_rootnandsym a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ drives y, its rise balanced against the two parallel stacks
XMpb y b vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u
XMna1 y a x1 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMnb1 x1 b vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMnb2 y b x2 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMna2 x2 a vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends mux16_rootnandsym

.subckt mux16_rootinv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ rootb follows root closely, both must switch inside the window
XMn y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends mux16_rootinv

.subckt mux16_rootmux2 a b s sb y vdd vss
Xna a sb ua vdd vss mux16_rootnand
Xnb b s ub vdd vss mux16_rootnand
Xno ua ub y vdd vss mux16_rootnandsym
.ends mux16_rootmux2

* Take the select while load is high, and pass it on when the rising y ends the pulse.
.subckt mux16_reg d load loadb open openb s sb vdd vss

* master, open while load is high
XMa1p ax1 loadb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the gates of one slave
XMa2p m d ax1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa2n m d ax2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa1n ax2 load vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1p mb m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the gates of the other slave
XMb1n mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMk1p kx1 load vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2p m mb kx1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2n m mb kx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk1n kx2 loadb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, two clocked inverters that drive both select lines at once, open while load is low
XMc1p cx1 openb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ drives four multiplexer gates at the first level in one stage
XMc2p s m cx1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMc2n s m cx2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMc1n cx2 open vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd1p dx1 openb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMd2p sb mb dx1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMd2n sb mb dx2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd1n dx2 open vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* weak cross-coupled keeper on the select lines
XMj1p sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj1n sb s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMj2p s sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj2n s sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends mux16_reg

.subckt mux16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sele0 sele1 sele2 selo0 selo1 selo2 root load y vdd vss

* register clocks
* The slaves close three inverters after load rises and the masters open two inverters
* later, so that a select that is already waiting cannot pass into its half while the
* root is still on it. load falls when y rises, which opens the slaves again. The first
* inverter is small, to keep the load clock fast for rootsel.
Xcl1 load loadb1 vdd vss mux16_inv
Xcl2 loadb1 loadi1 vdd vss mux16_clkinv2
Xcl3 loadi1 open vdd vss mux16_clkinv4
Xcl4 open openb vdd vss mux16_clkinv6
Xcl5 openb loadb vdd vss mux16_clkinv4
Xcl6 loadb loadi vdd vss mux16_clkinv2

* select registers
Xre0 sele0 loadi loadb open openb le0 le0b vdd vss mux16_reg
Xre1 sele1 loadi loadb open openb le1 le1b vdd vss mux16_reg
Xre2 sele2 loadi loadb open openb le2 le2b vdd vss mux16_reg
Xro0 selo0 loadi loadb open openb lo0 lo0b vdd vss mux16_reg
Xro1 selo1 loadi loadb open openb lo1 lo1b vdd vss mux16_reg
Xro2 selo2 loadi loadb open openb lo2 lo2b vdd vss mux16_reg
Xir root rootb vdd vss mux16_rootinv

* even half
Xe10 ph0 ph2 le0 le0b e10 vdd vss mux16_mux2
Xe11 ph4 ph6 le0 le0b e11 vdd vss mux16_mux2
Xe12 ph8 ph10 le0 le0b e12 vdd vss mux16_mux2
Xe13 ph12 ph14 le0 le0b e13 vdd vss mux16_mux2
Xe20 e10 e11 le1 le1b e20 vdd vss mux16_mux2
Xe21 e12 e13 le1 le1b e21 vdd vss mux16_mux2
Xe3 e20 e21 le2 le2b ye vdd vss mux16_mux2

* odd half
Xo10 ph1 ph3 lo0 lo0b o10 vdd vss mux16_mux2
Xo11 ph5 ph7 lo0 lo0b o11 vdd vss mux16_mux2
Xo12 ph9 ph11 lo0 lo0b o12 vdd vss mux16_mux2
Xo13 ph13 ph15 lo0 lo0b o13 vdd vss mux16_mux2
Xo20 o10 o11 lo1 lo1b o20 vdd vss mux16_mux2
Xo21 o12 o13 lo1 lo1b o21 vdd vss mux16_mux2
Xo3 o20 o21 lo2 lo2b yo vdd vss mux16_mux2

* root stage, switched only while both halves are low
Xr ye yo root rootb y vdd vss mux16_rootmux2
.ends mux16
