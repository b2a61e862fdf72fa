* dividers_dc.sp    divider ratios, reference shift and supply of both forms
{%- set o = operating %}
{%- set supply = supply | default("{vdd}") %}

* supplies of the two reference strings
Vdd   vdd   0    {{ supply }}
Vddp  vddp  0    {{ supply }}
Vss   vss   0    0

* consequents and out, all at one level
{%- for index in range(1, 10) %}
VY{{ index }} y{{ index }} vss dc 0.9 ac {{ 1 if index == 1 else 0 }}
{%- endfor %}
VOUT  out   vss  0.9

* planned form, nine inputs and the feedback copy on one VB
XVB   vb    vdd  vss  vbstring
{%- for index in range(1, 10) %}
XD{{ index }} y{{ index }} tap{{ index }} vb vss divider
{%- endfor %}
XDF   out   tapf vb   vss  divider

* ML1 and ML4 of each cell load the taps; their drains are held as the loops hold them
VXP   xp    vss  {{ mult.vx0 + mult.vcfs }}
VXN   xn    vss  {{ mult.vx0 }}
{%- for index in range(1, 10) %}
XL{{ index }}a xp tap{{ index }} vss vss sky130_fd_pr__nfet_01v8 W={{ mult.ml.w }} L={{ mult.ml.l }} nf={{ mult.ml.nf }}
XL{{ index }}b xn tap{{ index }} vss vss sky130_fd_pr__nfet_01v8 W={{ mult.ml.w }} L={{ mult.ml.l }} nf={{ mult.ml.nf }}
{%- endfor %}

* pass-conductance form on its own VBp
XVP   vbp   vddp vss  passstring
{%- for index in range(1, 10) %}
XP{{ index }} y{{ index }} ptap{{ index }} vbp vss passdivider
{%- endfor %}
XPF   out   ptapf vbp vss passdivider

.control
{%- for name, level in (("low", 0.4), ("high", 1.4), ("mid", 0.9)) %}

* every input and out at {{ level }} V
{%- for index in range(1, 10) %}
alter vy{{ index }} dc = {{ level }}
{%- endfor %}
alter vout = {{ level }}
op
let value = v(vb)
echo "vb_{{ name }}_v = $&value"
let value = v(vbp)
echo "vbp_{{ name }}_v = $&value"
let value = v(tap1)
echo "tap_{{ name }}_v = $&value"
let value = -i(vdd) * 1e6
echo "supply_{{ name }}_ua = $&value"
let value = -i(vddp) * 1e6
echo "pass_supply_{{ name }}_ua = $&value"
let total = 0
let passing = 0
{%- for index in range(1, 10) %}
let total = total + (v(tap{{ index }}) - v(vb)) / ({{ level }} - v(vb))
let passing = passing + (v(ptap{{ index }}) - v(vbp)) / ({{ level }} - v(vbp))
{%- endfor %}
let value = total / 9
echo "alpha_{{ name }} = $&value"
let value = passing / 9
echo "pass_alpha_{{ name }} = $&value"
{%- endfor %}

* tap of the first input against its cell, from the -3 dB frequency
ac dec 40 1e4 1e9
let gain = abs(v(tap1)) / abs(v(tap1)[0])
meas ac cutoff when gain = 0.70711
let value = 1e9 / (2 * pi * cutoff)
echo "tau_ns = $&value"
.endc
.end
