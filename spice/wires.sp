* casweep estimated wire loads
* Capacitors on the nets that run between blocks or around the interpolator rings,
* reached by hierarchical name under the bench instance xdut. Metal2 over substrate
* at about 0.1 fF/um is assumed. A block's section is removed when its drawn
* and extracted layout replaces its schematic.

* phases from pi_core to mux16, about 60 um each
cw_ph0 xdut.xcore.ph0 0 6f
cw_ph1 xdut.xcore.ph1 0 6f
cw_ph2 xdut.xcore.ph2 0 6f
cw_ph3 xdut.xcore.ph3 0 6f
cw_ph4 xdut.xcore.ph4 0 6f
cw_ph5 xdut.xcore.ph5 0 6f
cw_ph6 xdut.xcore.ph6 0 6f
cw_ph7 xdut.xcore.ph7 0 6f
cw_ph8 xdut.xcore.ph8 0 6f
cw_ph9 xdut.xcore.ph9 0 6f
cw_ph10 xdut.xcore.ph10 0 6f
cw_ph11 xdut.xcore.ph11 0 6f
cw_ph12 xdut.xcore.ph12 0 6f
cw_ph13 xdut.xcore.ph13 0 6f
cw_ph14 xdut.xcore.ph14 0 6f
cw_ph15 xdut.xcore.ph15 0 6f

* multiplexer root to the sample clock and root selector, about 30 um
cw_y xdut.xcore.y 0 3f

* sample and strobe clocks to the front end, about 40 um
cw_s xdut.xcore.s 0 4f
cw_ckc xdut.xcore.ckc 0 4f
