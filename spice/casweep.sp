* casweep
.subckt casweep_core ck0 ck90 ck180 ck270 sw vth cal trim0 trim1 trim2 trim3 trim4
+ root_d sele0 sele1 sele2 selo0 selo1 selo2 dec ckl vdd vss

* phase generation and selection
xpi ck0 ck90 ck180 ck270 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ vdd vss pi_core
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sele0 sele1 sele2 selo0 selo1 selo2 root load y vdd vss mux16
xrs root_d q y root load vdd vss rootsel
xsc y s q ckc ckl vdd vss sampclk

* sampling front end
xth sw vth cal s hold vdd vss th
xsa hold vth ckc trim0 trim1 trim2 trim3 trim4 cal outp outn vdd vss sa_latch
xsr outn outp dec vdd vss sr_latch
xvc vth vdd vss vthcap
.ends casweep_core

.subckt casweep ck0 ck90 ck180 ck270 sw vth rst_n sweep done cal_sat edge0 edge1 edge2 edge3 edge4
+ found tick dec vdd vss
xcore ck0 ck90 ck180 ck270 sw vth cal trim0 trim1 trim2 trim3 trim4
+ root_d sele0 sele1 sele2 selo0 selo1 selo2 dec ckl vdd vss casweep_core
xctrl ckl rst_n sweep dec trim0 trim1 trim2 trim3 trim4 cal root_d sele0 sele1 sele2
+ selo0 selo1 selo2 done cal_sat edge0 edge1 edge2 edge3 edge4 found tick vdd vss ctrl
.ends casweep
