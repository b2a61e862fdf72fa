* {{ banner }}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

.subckt pair in vw out vbn vdd vss

* input pair and tail
{{ mos("MI", d.input, "di", "in", "s",   "vss") }}
{{ mos("MW", d.input, "dw", "vw", "s",   "vss") }}
{{ mos("MT", d.tail,  "s",  "vbn", "vss", "vss") }}

* loads; the vw side is copied to out, the diode on the in side keeps both drains alike
{{ mos("ML1", d.load, "di",  "di", "vdd", "vdd") }}
{{ mos("ML2", d.load, "dw",  "dw", "vdd", "vdd") }}
{{ mos("MO",  d.load, "out", "dw", "vdd", "vdd") }}

.ends pair
