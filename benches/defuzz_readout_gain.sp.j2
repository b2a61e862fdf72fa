* {{ banner }}
{#- a bench of one part: the readout alone #}
* Open-loop gain of the readout from s+ - s- to out, with out held at
* {{ readout.operating.gain_level }} V and at {{ middle }} V.
* Stand-ins: ideal supply and ibias sources; ideal sources that hold s-, y+
* and y- of the feedback tap stage at the reference's vcm; and a servo of
* ideal elements (EERR, LSV, CSV, EX) that sets s+ - s- at DC so that out sits
* at the level VLEV, and is open at the {{ "%g" | format(frequency) }} Hz of the AC run, where CSV
* grounds it. The reference and a tap stage on out, whose outputs drive
* nothing, are the block's own.
.option itl1=400
Vdd   vdd   0    {vdd}
Vss   vss   0    0
IB    vdd   ibias {{ bias_current }}
XREF  ibias vbp vcm vp vb rloref rhiref vdd vss reference
XTF   out   tfp  tfm  vb vp vbp vdd vss tap
ECM   level 0    vcm  0  1
VLEV  target 0   {{ readout.operating.gain_level }}
EERR  err   0    target out 1000
LSV   err   ofs  1e9
CSV   ofs   0    1
EX    sp    level ofs 0 1
VSM   sm    level 0 ac 1
VFP   fp    level 0
VFM   fm    level 0
XRO   sp sm fp fm out vbp ibias vdd vss readout

.control
op
let value = v(out)
echo "gain_out_v = $&value"
let value = v(ofs) * 1e3
echo "input_offset_mv = $&value"
ac lin 1 {{ frequency }} {{ frequency }}
let value = vdb(out)
echo "gain_db = $&value"
alter vlev dc = {{ middle }}
op
let value = v(out)
echo "gain_middle_out_v = $&value"
ac lin 1 {{ frequency }} {{ frequency }}
let value = vdb(out)
echo "gain_middle_db = $&value"
.endc
.end
