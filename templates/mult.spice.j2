* {{ banner }}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

.subckt mult c cz yp sum vbp vcp vdd vss

* linear-region quad
{{ mos("ML1", d.ml, "x1", "yp",  "vss", "vss") }}
{{ mos("ML2", d.ml, "x2", "sum", "vss", "vss") }}
{{ mos("ML3", d.ml, "x3", "sum", "vss", "vss") }}
{{ mos("ML4", d.ml, "x4", "yp",  "vss", "vss") }}

* regulated cascodes
{{ mos("MS1", d.ms, "a",   "g1", "x1", "vss") }}
{{ mos("MS2", d.ms, "sum", "g2", "x2", "vss") }}
{{ mos("MS3", d.ms, "a",   "g3", "x3", "vss") }}
{{ mos("MS4", d.ms, "sum", "g4", "x4", "vss") }}

* drain regulator, activation side
{{ mos("MTP", d.ota_tail, "tp", "vbp", "vdd", "vdd") }}
{{ mos("MRP", d.ota_in,   "dp", "c",   "tp",  "vdd") }}
{{ mos("MA1", d.ota_in,   "g1", "x1",  "tp",  "vdd") }}
{{ mos("MA2", d.ota_in,   "g2", "x2",  "tp",  "vdd") }}
{{ mos("MDP", d.ota_load, "dp", "dp",  "vss", "vss") }}
{{ mos("MO1", d.ota_load, "g1", "dp",  "vss", "vss") }}
{{ mos("MO2", d.ota_load, "g2", "dp",  "vss", "vss") }}

* drain regulator, zero side
{{ mos("MTN", d.ota_tail, "tn", "vbp", "vdd", "vdd") }}
{{ mos("MRN", d.ota_in,   "dn", "cz",  "tn",  "vdd") }}
{{ mos("MA3", d.ota_in,   "g3", "x3",  "tn",  "vdd") }}
{{ mos("MA4", d.ota_in,   "g4", "x4",  "tn",  "vdd") }}
{{ mos("MDN", d.ota_load, "dn", "dn",  "vss", "vss") }}
{{ mos("MO3", d.ota_load, "g3", "dn",  "vss", "vss") }}
{{ mos("MO4", d.ota_load, "g4", "dn",  "vss", "vss") }}

* output mirror with cascodes
{{ mos("MP1", d.mirror,  "d1",  "a",   "vdd", "vdd") }}
{{ mos("MC1", d.cascode, "a",   "vcp", "d1",  "vdd") }}
{{ mos("MP2", d.mirror,  "d2",  "a",   "vdd", "vdd") }}
{{ mos("MC2", d.cascode, "sum", "vcp", "d2",  "vdd") }}

.ends mult
