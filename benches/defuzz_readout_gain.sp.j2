* {{ banner }}
{#- a bench of one part: the readout alone #}
* Open-loop gain of the readout from s+ - s- to out. Stand-ins: ideal supply
* and ibias sources, and ideal sources that hold s-, y+ and y- of the
* feedback tap stage at the reference's vcm while s+ is swept; the reference
* and a tap stage on out, whose outputs drive nothing, are the block's own.
* The gain is read where out crosses {{ readout.operating.gain_level }} V and {{ middle }} V.
.option itl1=400 gminsteps=0
Vdd   vdd   0    {vdd}
Vss   vss   0    0
IB    vdd   ibias {{ bias_current }}
XREF  ibias vbp vcm vp vb rloref rhiref vdd vss reference
XTF   out   tfp  tfm  vb vp vbp vdd vss tap
ECM   level 0    vcm  0  1
VX    sp    level 0
VSM   sm    level 0
VFP   fp    level 0
VFM   fm    level 0
XRO   sp sm fp fm out vbp ibias vdd vss readout

.control
dc vx -4m 4m 10u
let gain = abs(deriv(v(out)))
meas dc gain_high find gain when v(out)={{ readout.operating.gain_level }}
meas dc gain_middle find gain when v(out)={{ middle }}
let value = 20 * log10(gain_high)
echo "gain_db = $&value"
let value = 20 * log10(gain_middle)
echo "gain_middle_db = $&value"
.endc
.end
