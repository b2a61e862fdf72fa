* {{ banner }}
{%- set d = devices %}
{%- set o = operating %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}
{%- macro resistor(name, a, b, length) -%}
X{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ length }}
{%- endmacro %}
{%- macro capacitor(name, a, b, side) -%}
X{{ name }} {{ a }} {{ b }} sky130_fd_pr__cap_mim_m3_1 W={{ side }} L={{ side }}
{%- endmacro %}

{%- if cell == "amp_planned" %}
.subckt {{ cell }} inp inn out ib vdd vss

* bias diode and legs
{{ mos("MB",  d.nbias, "ib",  "ib", "vss", "vss") }}
{{ mos("MNF", d.nbias, "vbf", "ib", "vss", "vss") }}
{{ mos("MNO", d.nbias, "vbo", "ib", "vss", "vss") }}
{{ mos("MNC", d.nbias, "vcp", "ib", "vss", "vss") }}
{{ mos("MPF", d.pfold,    "vbf", "vbf", "vdd", "vdd") }}
{{ mos("MPO", d.pout,     "vbo", "vbo", "vdd", "vdd") }}
{{ mos("MPC", d.pcascode, "vcp", "vcp", "vdd", "vdd") }}

* input pair, inverting input on the diode side
{{ mos("MT",  d.tail, "tail", "ib",  "vss",  "vss") }}
{{ mos("MIN", d.pair, "fa",   "inn", "tail", "vss") }}
{{ mos("MIP", d.pair, "fb",   "inp", "tail", "vss") }}

* folded cascode into the NMOS mirror
{{ mos("MFA", d.fold,    "fa", "vbf", "vdd", "vdd") }}
{{ mos("MFB", d.fold,    "fb", "vbf", "vdd", "vdd") }}
{{ mos("MCA", d.cascode, "da", "vcp", "fa",  "vdd") }}
{{ mos("MCB", d.cascode, "o1", "vcp", "fb",  "vdd") }}
{{ mos("MLA", d.load,    "da", "da",  "vss", "vss") }}
{{ mos("MLB", d.load,    "o1", "da",  "vss", "vss") }}
{%- else %}
.subckt {{ cell }} inp inm ref inn out ib vdd vss

* bias diode and leg
{{ mos("MB",  d.nbias, "ib",  "ib",  "vss", "vss") }}
{{ mos("MNO", d.nbias, "vbo", "ib",  "vss", "vss") }}
{{ mos("MPO", d.pout,  "vbo", "vbo", "vdd", "vdd") }}

* pair a on inp and inm, pair b on ref and inn, each in its own well;
* the inverting devices feed the diode side
{{ mos("MTA", d.tail, "srca", "vbo", "vdd",  "vdd") }}
{{ mos("MAP", d.pair, "o1",   "inp", "srca", "srca") }}
{{ mos("MAN", d.pair, "da",   "inm", "srca", "srca") }}
{{ mos("MTB", d.tail, "srcb", "vbo", "vdd",  "vdd") }}
{{ mos("MBP", d.pair, "o1",   "ref", "srcb", "srcb") }}
{{ mos("MBN", d.pair, "da",   "inn", "srcb", "srcb") }}
{{ mos("MLA", d.load, "da",   "da",  "vss",  "vss") }}
{{ mos("MLB", d.load, "o1",   "da",  "vss",  "vss") }}
{%- endif %}

* output stage
{{ mos("MD", d.driver, "out", "o1",  "vss", "vss") }}
{{ mos("MS", d.source, "out", "vbo", "vdd", "vdd") }}

* Miller compensation with its zero resistor
{{ capacitor("CC", "o1", "oz", o.cc_side) }}
{{ resistor("RZ", "oz", "out", o.rz_l) }}

.ends {{ cell }}

{%- if cell != "amp_invert" %}

* divider from out to the reference node, compensated by capacitors in the
* ratio of its conductances with the tap's own capacitance counted
.subckt {{ cell }}_feedback out tap vb vss
{{ resistor("RT", "out", "tap", o.rtop_l) }}
{{ resistor("RB", "tap", "vb", o.rbot_l) }}
{{ capacitor("CT", "out", "tap", o.ctop_side) }}
{{ capacitor("CB", "tap", "vb", o.cbot_side) }}
.ends {{ cell }}_feedback
{%- endif %}
