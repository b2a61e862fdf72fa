* {{ banner }}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

.subckt min ia ib out vdd vss

* input diodes and their copies
{{ mos("NA1", d.nmirror, "ia", "ia", "vss", "vss") }}
{{ mos("NA2", d.nmirror, "d",  "ia", "vss", "vss") }}
{{ mos("NB1", d.nmirror, "ib", "ib", "vss", "vss") }}
{{ mos("NB2", d.nmirror, "p",  "ib", "vss", "vss") }}

* ib sourced into the difference node and into out
{{ mos("P1", d.pmirror, "p",   "p", "vdd", "vdd") }}
{{ mos("P2", d.pmirror, "d",   "p", "vdd", "vdd") }}
{{ mos("P3", d.pmirror, "out", "p", "vdd", "vdd") }}

* ib - ia where positive, taken from out
{{ mos("ND1", d.nmirror, "d",   "d", "vss", "vss") }}
{{ mos("ND2", d.nmirror, "out", "d", "vss", "vss") }}

.ends min
