* supplies; the bias legs have their own supply so that I(Vdd) is the cell's
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias legs standing in for CZGEN
XBP   vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ devices.ota_tail.w }} L={{ devices.ota_tail.l }} nf={{ devices.ota_tail.nf }}
IBP   vbp   vss  {{ operating.ota_tail_a }}
XBC   vcp   vcp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ operating.cascode_leg_w }} L={{ operating.cascode_leg_l }} nf=1
IBC   vcp   vss  {{ operating.cascode_bias_a }}
VCZ   cz    vss  {{ operating.vx0 }}

* divider of the sizing window, v' = {{ operating.alpha }} v + {{ operating.tap_offset }} vdd
* vy is the external consequent, vs the external level of out relative to it,
* dy the internal difference Vy+ - Vy- added about the two taps
VY    vy    vss  0.9
VS    vs    vy   0
VDY   dy    vss  0
BYP   yp    vss  V = {{ operating.alpha }}*v(vy) + {{ '{' }}{{ operating.tap_offset }}*vdd{{ '}' }} + v(dy)/2
BSM   sumx  vss  V = {{ operating.alpha }}*v(vs) + {{ '{' }}{{ operating.tap_offset }}*vdd{{ '}' }} - v(dy)/2
VIO   sum   sumx 0

* activation c - cz
VC    c     cz   0 pulse(0 0 0 1n 1n 1u 2u)

XDUT  c cz yp sum vbp vcp vdd vss mult
