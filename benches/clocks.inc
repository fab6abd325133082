* four-phase clock
.subckt clock4 ck0 ck90 ck180 ck270 aux vss params: start=3n
vc0 p0 vss pulse(0 {vdd} {start} 30p 30p 470p 1n)
vc90 p90 vss pulse(0 {vdd} {start+0.25n} 30p 30p 470p 1n)
vc180 p180 vss pulse(0 {vdd} {start+0.5n} 30p 30p 470p 1n)
vc270 p270 vss pulse(0 {vdd} {start+0.75n} 30p 30p 470p 1n)
xb0 ck0 p0 aux vss sg13g2_buf_4
xb90 ck90 p90 aux vss sg13g2_buf_4
xb180 ck180 p180 aux vss sg13g2_buf_4
xb270 ck270 p270 aux vss sg13g2_buf_4
.ends clock4
