* {{ banner }}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

.subckt czgen ibias vbp vcp ib cz vdd vss

* bias input and its sinks
{{ mos("MNB", d.nbias,        "ibias", "ibias", "vss", "vss") }}
{{ mos("MNT", d.sink_tail,    "vbp",   "ibias", "vss", "vss") }}
{{ mos("MNC", d.sink_cascode, "vcp",   "ibias", "vss", "vss") }}

* loop tail and output cascode gates of the cells
{{ mos("MPT", d.tail, "vbp", "vbp", "vdd", "vdd") }}
{{ mos("MPC", d.leg,  "vcp", "vcp", "vdd", "vdd") }}

* bias of the output amplifier
{{ mos("MPA", d.amplifier, "ib", "vbp", "vdd", "vdd") }}

* activation zero
{{ mos("MPZ", d.zero, "cz", "vbp", "vdd", "vdd") }}
XRZ cz vss vss sky130_fd_pr__res_xhigh_po w={{ operating.zero_w }} l={{ operating.zero_l }}

.ends czgen
