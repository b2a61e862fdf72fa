* {{ banner }}
{%- set d = devices %}
{%- set o = operating %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

* ----------------------------------------------------------------------------
* Readout: s+ - s- against y+ - y- of the feedback tap stage
* ----------------------------------------------------------------------------

* Pair a compares sp with fp and pair b fm with sm, each in its own well.
* The devices whose current rises with out (fm) or falls with sp feed o1,
* so the loop through the feedback tap stage is negative.
.subckt readout sp sm fp fm out vbp ibias vdd vss

* bias of the output source: a copy of the ibias diode into a PMOS diode
{{ mos("MNR", d.nbias, "pd", "ibias", "vss", "vss") }}
{{ mos("MPR", d.pdiode, "pd", "pd", "vdd", "vdd") }}

{{ mos("MTA", d.tail, "srca", "vbp", "vdd",  "vdd") }}
{{ mos("MA1", d.pair, "o1",   "sp",  "srca", "srca") }}
{{ mos("MA2", d.pair, "da",   "fp",  "srca", "srca") }}
{{ mos("MTB", d.tail, "srcb", "vbp", "vdd",  "vdd") }}
{{ mos("MB1", d.pair, "o1",   "fm",  "srcb", "srcb") }}
{{ mos("MB2", d.pair, "da",   "sm",  "srcb", "srcb") }}
{{ mos("ML1", d.load, "da",   "da",  "vss",  "vss") }}
{{ mos("ML2", d.load, "o1",   "da",  "vss",  "vss") }}

* output stage into the block's load
{{ mos("MD", d.driver, "out", "o1",  "vss", "vss") }}
{{ mos("MS", d.source, "out", "pd",  "vdd", "vdd") }}

* Miller compensation with its zero resistor
XCC o1 oz sky130_fd_pr__cap_mim_m3_1 W={{ o.cc_side }} L={{ o.cc_side }}
XRZ oz out vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ o.rz_l }}

.ends readout
