* {{ banner }}
{%- set d = devices %}
{%- set o = operating %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}
{%- macro resistor(name, a, b, width, length) -%}
X{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_xhigh_po W={{ width }} L={{ length }}
{%- endmacro %}
{%- macro amplifier(name, tail, load, cc_side, rz_l) %}
.subckt {{ name }} inp inn out vbp vdd vss

* pair in its own well on the common source
{{ mos("MT",  tail,   "src", "vbp", "vdd", "vdd") }}
{{ mos("MP1", d.pair, "da",  "inn", "src", "src") }}
{{ mos("MP2", d.pair, "o1",  "inp", "src", "src") }}
{{ mos("ML1", load,   "da",  "da",  "vss", "vss") }}
{{ mos("ML2", load,   "o1",  "da",  "vss", "vss") }}

* output stage
{{ mos("MD", d.driver, "out", "o1",  "vss", "vss") }}
{{ mos("MS", d.source, "out", "vbp", "vdd", "vdd") }}

* Miller compensation with its zero resistor
XCC o1 oz sky130_fd_pr__cap_mim_m3_1 W={{ cc_side }} L={{ cc_side }}
{{ resistor("RZ", "oz", "out", o.resistor_w, rz_l) }}

.ends {{ name }}
{%- endmacro %}
{%- macro chain(name, start, end, count) -%}
{%- for index in range(count | int) %}
{{ resistor(name ~ index, start if loop.first else name | lower ~ index, end if loop.last else name | lower ~ (index + 1), o.tap_w, o.unit_l) }}
{%- endfor %}
{%- endmacro %}

* ----------------------------------------------------------------------------
* Level amplifier, inn on the diode side of the mirror
* ----------------------------------------------------------------------------

{{- amplifier("tapamp", d.tail, d.load, o.cc_side, o.rz_l) }}

* ----------------------------------------------------------------------------
* Tap stage of one rule, yp = alpha y + (1 - alpha) vb, ym = (1 + alpha) vp - alpha y
* ----------------------------------------------------------------------------

.subckt tap y yp ym vb vp vbp vdd vss

* divider into the follower of yp
{{- chain("RA", "y", "tp", o.units - 1) }}
{{- chain("RB", "tp", "vb", 1) }}
XAP tp yp yp vbp vdd vss tapamp

* inverting stage of ym; the capacitor across R2 keeps the inverting input's
* own capacitance from adding a pole to the loop
{{- chain("RIN", "y", "nm", o.units) }}
{{- chain("RFB", "nm", "ym", 1) }}
XCF nm ym sky130_fd_pr__cap_mim_m3_1 W={{ o.cf_side }} L={{ o.cf_side }}
XAM vp nm ym vbp vdd vss tapamp

.ends tap

* ----------------------------------------------------------------------------
* Level amplifiers of the copy of the tap stage inside the readout's loop: the
* first stage at readout_scale times the tail current, and a compensation of
* their own for each use
* ----------------------------------------------------------------------------
{{ amplifier("tapampf", d.fb_tail, d.fb_load, o.copy_plus_cc_side, o.copy_plus_rz_l) }}
{{ amplifier("tapampfm", d.fb_tail, d.fb_load, o.copy_minus_cc_side, o.copy_minus_rz_l) }}

* ----------------------------------------------------------------------------
* Level amplifier of the servo bias, on the gate of a flipped follower
* ----------------------------------------------------------------------------
{{ amplifier("tapamps", d.tail, d.load, o.servo_cc_side, o.servo_rz_l) }}

* ----------------------------------------------------------------------------
* Copy of the tap stage in the readout's loop: the same divider, inverting
* stage and levels, on the copy's level amplifiers
* ----------------------------------------------------------------------------

.subckt tapf y yp ym vb vp vbp vdd vss

* divider into the follower of yp
{{- chain("RA", "y", "tp", o.units - 1) }}
{{- chain("RB", "tp", "vb", 1) }}
XAP tp yp yp vbp vdd vss tapampf

* inverting stage of ym; the capacitor across R2 keeps the inverting input's
* own capacitance from adding a pole to the loop
{{- chain("RIN", "y", "nm", o.units) }}
{{- chain("RFB", "nm", "ym", 1) }}
XCF nm ym sky130_fd_pr__cap_mim_m3_1 W={{ o.cf_side }} L={{ o.cf_side }}
XAM vp nm ym vbp vdd vss tapampfm

.ends tapf

* ----------------------------------------------------------------------------
* Reference: string, followers of vb, rlo and rhi, and the bias
* ----------------------------------------------------------------------------

.subckt reference ibias vbp vcm vp vb rlo rhi vdd vss

* string from vss up
{{ resistor("SVB",  "vss", "tvb",  o.string_w, o.string_vb_l) }}
{{ resistor("SRLO", "tvb", "trlo", o.string_w, o.string_rlo_l) }}
{{ resistor("SVCM", "trlo", "vcm", o.string_w, o.string_vcm_l) }}
{{ resistor("SRHI", "vcm", "trhi", o.string_w, o.string_rhi_l) }}
{{ resistor("SVP",  "trhi", "vp",  o.string_w, o.string_vp_l) }}
{{ resistor("STOP", "vp",  "vdd",  o.string_w, o.string_top_l) }}

* followers; vb carries the dividers' current, while rlo and rhi drive only
* the gates of the rule's level amplifiers
XFVB  tvb  vb  vb  vbp vdd vss tapamp
XFRLO trlo rlo rlo vbp vdd vss tapamp
XFRHI trhi rhi rhi vbp vdd vss tapamp

* bias: ibias into the NMOS diode, mirrored into the PMOS diode of vbp
{{ mos("MNB", d.nbias, "ibias", "ibias", "vss", "vss") }}
{{ mos("MNM", d.nbias, "vbp",   "ibias", "vss", "vss") }}
{{ mos("MPB", d.pbias, "vbp",   "vbp",   "vdd", "vdd") }}

.ends reference
