* sa_latch
.subckt sa_latch inp inn clk trim0 trim1 trim2 trim3 trim4 cal outp outn vdd vss

* sense the inputs
* The pair sources are grounded and the clocked switches sit above the drains. The channels
* are already formed while clk is low, so the rising strobe draws almost no charge from the
* hold node (the kick bench at typ gave -54 mV on 250 fF with a clocked tail, +5 mV now).
XMinp drainp inp vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 2.8 mV pair offset (one sigma)
XMinn drainn inn vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMclkp intp clk drainp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMclkn intn clk drainn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerate
XMlatnp latn latp intp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatnn latp latn intn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatpp latn latp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlatpn latp latn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset while clk is low
XMresetlp latp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetln latn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetip intp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetin intn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer the outputs
* The latch nodes see only an inverter, so the state of the SR latch cannot bias the next
* decision (the decision bench at typ found 9 mV of hysteresis with the SR latch on the latch nodes).
XMbufanp latbp latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbufapp latbp latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbufbnp outp latbp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbufbpp outp latbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbufann latbn latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbufapn latbn latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbufbnn outn latbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbufbpn outn latbn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim intp
* Five small capacitors in series make the 0.48 fF unit, 1.9 to 4.7 mV at the input over the
* corners and their crossings, the least at ss with bcs capacitors and -40 C. Each
* weight has its own chain, and the code adds capacitance to intp only, which keeps the steps
* even (a complementary bank gave steps up to 1.8 times larger at the top of the range).
XCtrimp0_1 intp trimp0_1 cap_cmim w=1.14u l=1.2198u
XCtrimp0_2 trimp0_1 trimp0_2 cap_cmim w=1.14u l=1.2198u
XCtrimp0_3 trimp0_2 trimp0_3 cap_cmim w=1.14u l=1.2198u
XCtrimp0_4 trimp0_3 trimp0_4 cap_cmim w=1.14u l=1.2198u
XCtrimp0_5 trimp0_4 trimp0_switch cap_cmim w=1.14u l=1.2198u
XMtrimp0 trimp0_switch trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCtrimp1_1 intp trimp1_1 cap_cmim w=1.14u l=2.4966u
XCtrimp1_2 trimp1_1 trimp1_2 cap_cmim w=1.14u l=2.4966u
XCtrimp1_3 trimp1_2 trimp1_3 cap_cmim w=1.14u l=2.4966u
XCtrimp1_4 trimp1_3 trimp1_4 cap_cmim w=1.14u l=2.4966u
XCtrimp1_5 trimp1_4 trimp1_switch cap_cmim w=1.14u l=2.4966u
XMtrimp1 trimp1_switch trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCtrimp2_1 intp trimp2_1 cap_cmim w=1.14u l=5.0502u
XCtrimp2_2 trimp2_1 trimp2_2 cap_cmim w=1.14u l=5.0502u
XCtrimp2_3 trimp2_2 trimp2_3 cap_cmim w=1.14u l=5.0502u
XCtrimp2_4 trimp2_3 trimp2_4 cap_cmim w=1.14u l=5.0502u
XCtrimp2_5 trimp2_4 trimp2_switch cap_cmim w=1.14u l=5.0502u
XMtrimp2 trimp2_switch trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCtrimp3_1 intp trimp3_1 cap_cmim w=1.14u l=10.1574u
XCtrimp3_2 trimp3_1 trimp3_2 cap_cmim w=1.14u l=10.1574u
XCtrimp3_3 trimp3_2 trimp3_3 cap_cmim w=1.14u l=10.1574u
XCtrimp3_4 trimp3_3 trimp3_4 cap_cmim w=1.14u l=10.1574u
XCtrimp3_5 trimp3_4 trimp3_switch cap_cmim w=1.14u l=10.1574u
XMtrimp3 trimp3_switch trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XCtrimp4_1 intp trimp4_1 cap_cmim w=1.14u l=20.3718u
XCtrimp4_2 trimp4_1 trimp4_2 cap_cmim w=1.14u l=20.3718u
XCtrimp4_3 trimp4_2 trimp4_3 cap_cmim w=1.14u l=20.3718u
XCtrimp4_4 trimp4_3 trimp4_4 cap_cmim w=1.14u l=20.3718u
XCtrimp4_5 trimp4_4 trimp4_switch cap_cmim w=1.14u l=20.3718u
XMtrimp4 trimp4_switch trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* hold intn at code 22
* With the reference at code 22, code 16 holds the systematic offset of the front end (the th
* pedestal and what is left of the kick, +5 to +27 mV over the corners), which centres the range.
XCrefn0_1 intn refn0_1 cap_cmim w=1.14u l=1.2198u
XCrefn0_2 refn0_1 refn0_2 cap_cmim w=1.14u l=1.2198u
XCrefn0_3 refn0_2 refn0_3 cap_cmim w=1.14u l=1.2198u
XCrefn0_4 refn0_3 refn0_4 cap_cmim w=1.14u l=1.2198u
XCrefn0_5 refn0_4 refn0_switch cap_cmim w=1.14u l=1.2198u
XMrefn0 refn0_switch vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCrefn1_1 intn refn1_1 cap_cmim w=1.14u l=2.4966u
XCrefn1_2 refn1_1 refn1_2 cap_cmim w=1.14u l=2.4966u
XCrefn1_3 refn1_2 refn1_3 cap_cmim w=1.14u l=2.4966u
XCrefn1_4 refn1_3 refn1_4 cap_cmim w=1.14u l=2.4966u
XCrefn1_5 refn1_4 refn1_switch cap_cmim w=1.14u l=2.4966u
XMrefn1 refn1_switch vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCrefn2_1 intn refn2_1 cap_cmim w=1.14u l=5.0502u
XCrefn2_2 refn2_1 refn2_2 cap_cmim w=1.14u l=5.0502u
XCrefn2_3 refn2_2 refn2_3 cap_cmim w=1.14u l=5.0502u
XCrefn2_4 refn2_3 refn2_4 cap_cmim w=1.14u l=5.0502u
XCrefn2_5 refn2_4 refn2_switch cap_cmim w=1.14u l=5.0502u
XMrefn2 refn2_switch vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCrefn3_1 intn refn3_1 cap_cmim w=1.14u l=10.1574u
XCrefn3_2 refn3_1 refn3_2 cap_cmim w=1.14u l=10.1574u
XCrefn3_3 refn3_2 refn3_3 cap_cmim w=1.14u l=10.1574u
XCrefn3_4 refn3_3 refn3_4 cap_cmim w=1.14u l=10.1574u
XCrefn3_5 refn3_4 refn3_switch cap_cmim w=1.14u l=10.1574u
XMrefn3 refn3_switch vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XCrefn4_1 intn refn4_1 cap_cmim w=1.14u l=20.3718u
XCrefn4_2 refn4_1 refn4_2 cap_cmim w=1.14u l=20.3718u
XCrefn4_3 refn4_2 refn4_3 cap_cmim w=1.14u l=20.3718u
XCrefn4_4 refn4_3 refn4_4 cap_cmim w=1.14u l=20.3718u
XCrefn4_5 refn4_4 refn4_switch cap_cmim w=1.14u l=20.3718u
XMrefn4 refn4_switch vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* add half a step while cal is high
* The half unit on intn lowers the trip point by half a step, so a search that keeps each bit
* on a 1 ends on the nearest code. Its twin on intp is always off. The switch node's own
* capacitance weighs more against a short chain, so ten units made only 0.31 of a step.
XChalfp_1 intp halfp_1 cap_cmim w=1.14u l=1.2852u $ eight in series weigh half a step against the switch node
XChalfp_2 halfp_1 halfp_2 cap_cmim w=1.14u l=1.2852u
XChalfp_3 halfp_2 halfp_3 cap_cmim w=1.14u l=1.2852u
XChalfp_4 halfp_3 halfp_4 cap_cmim w=1.14u l=1.2852u
XChalfp_5 halfp_4 halfp_5 cap_cmim w=1.14u l=1.2852u
XChalfp_6 halfp_5 halfp_6 cap_cmim w=1.14u l=1.2852u
XChalfp_7 halfp_6 halfp_7 cap_cmim w=1.14u l=1.2852u
XChalfp_8 halfp_7 halfp_switch cap_cmim w=1.14u l=1.2852u
XMhalfp halfp_switch vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XChalfn_1 intn halfn_1 cap_cmim w=1.14u l=1.2852u $ eight in series weigh half a step against the switch node
XChalfn_2 halfn_1 halfn_2 cap_cmim w=1.14u l=1.2852u
XChalfn_3 halfn_2 halfn_3 cap_cmim w=1.14u l=1.2852u
XChalfn_4 halfn_3 halfn_4 cap_cmim w=1.14u l=1.2852u
XChalfn_5 halfn_4 halfn_5 cap_cmim w=1.14u l=1.2852u
XChalfn_6 halfn_5 halfn_6 cap_cmim w=1.14u l=1.2852u
XChalfn_7 halfn_6 halfn_7 cap_cmim w=1.14u l=1.2852u
XChalfn_8 halfn_7 halfn_switch cap_cmim w=1.14u l=1.2852u
XMhalfn halfn_switch cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sa_latch
