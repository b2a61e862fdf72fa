* dividers_mc.sp    one mismatch sample of the divider offset and of cz
{%- set o = operating %}
{%- set z = czgen.operating %}

Vdd   vdd   0    {vdd}
Vddp  vddp  0    {vdd}
Vddc  vddc  0    {vdd}
Vss   vss   0    0

* offset state: every consequent and out at 0.9 V
{%- for index in range(1, 10) %}
VY{{ index }} y{{ index }} vss 0.9
{%- endfor %}
VOUT  out   vss  0.9

* planned form
XVB   vb    vdd  vss  vbstring
{%- for index in range(1, 10) %}
XD{{ index }} y{{ index }} tap{{ index }} vb vss divider
{%- endfor %}
XDF   out   tapf vb   vss  divider

* pass-conductance form
XVP   vbp   vddp vss  passstring
{%- for index in range(1, 10) %}
XP{{ index }} y{{ index }} ptap{{ index }} vbp vss passdivider
{%- endfor %}
XPF   out   ptapf vbp vss passdivider

* CZGEN with the amplifier's diode as a stand-in
IBI   vddc  ibias {{ z.ibias }}
XSA   ib    ib   vss  vss  sky130_fd_pr__nfet_01v8 W={{ z.standin_w }} L={{ z.standin_l }} nf={{ z.standin_nf | int }}
XCZ   ibias bias_p bias_c ib cz vddc vss czgen

.control
op
let total = 0
let passing = 0
{%- for index in range(1, 10) %}
let total = total + (v(tap{{ index }}) - v(vb)) / (0.9 - v(vb))
let passing = passing + (v(ptap{{ index }}) - v(vbp)) / (0.9 - v(vbp))
{%- endfor %}

* out = VB + (mean ratio of the inputs / ratio of the feedback copy) (0.9 - VB)
let feedback = (v(tapf) - v(vb)) / (0.9 - v(vb))
let value = (0.9 - v(vb)) * (total / 9 / feedback - 1) * 1e3
echo "offset_mv = $&value"
let feedback = (v(ptapf) - v(vbp)) / (0.9 - v(vbp))
let value = (0.9 - v(vbp)) * (passing / 9 / feedback - 1) * 1e3
echo "pass_offset_mv = $&value"
let value = v(cz) * 1e3
echo "cz_mv = $&value"
.endc
.end
