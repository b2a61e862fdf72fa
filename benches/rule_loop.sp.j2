* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference with context %}
{%- from "_rule_common.j2" import mos, servo_bias, source with context %}
{%- set d = rule.devices %}
{%- set o = rule.operating %}
* stand-ins: ideal supply, ibias and activation sources. The rule is drawn
* out device by device so that its loops can be broken: the servo loop at
* the pass gates, whose capacitance the gate node keeps through a dummy copy
* of the three gates, and the booster's loop at the cascode gate.
{{ supplies() }}
{{ reference() }}
{{ servo_bias() }}
Vdda  vdda  0    {vdd}
{{ source(1, "g", activation * o.full_scale) }}

* pass pair and replica on gx, with their ends at the reference's vcm
{{ mos("PP", d.pass, "vcm", "gx", "vcm", "vss") }}
{{ mos("PM", d.pass, "vcm", "gx", "vcm", "vss") }}
{{ mos("R", d.replica, "rd", "gx", "rlow", "vss") }}
{{ mos("DP", d.pass, "vcm", "g", "vcm", "vss") }}
{{ mos("DM", d.pass, "vcm", "g", "vcm", "vss") }}
{{ mos("DR", d.replica, "vcm", "g", "vcm", "vss") }}
{{ mos("CG", d.gate_cap, "vss", "gz", "vss", "vss") }}
XRZ g gz vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ o.rz_l }}
{{ mos("F", d.floor, "g", "vfl", "vddc", "vddc") }}

* cascode on cgx, with a dummy of its gate on the booster's output cg
{{ mos("C", d.cascode, "g", "cgx", "rd", "vss") }}
{{ mos("DC", d.cascode, "rhiw", "cg", "rhiw", "vss") }}

* booster
{{ mos("BT", d.booster_tail, "tail", "vbp",  "vddc", "vddc") }}
{{ mos("B1", d.booster_in,   "f1",   "rhiw", "tail", "tail") }}
{{ mos("B2", d.booster_in,   "f2",   "rd",   "tail", "tail") }}
{{ mos("N1", d.booster_sink, "f1",   "vbn",  "vss",  "vss") }}
{{ mos("N2", d.booster_sink, "f2",   "vbn",  "vss",  "vss") }}
{{ mos("K1", d.booster_cascode, "p1", "vbnc", "f1", "vss") }}
{{ mos("K2", d.booster_cascode, "cg", "vbnc", "f2", "vss") }}
{{ mos("P1", d.booster_load, "p1",   "p1",   "vddc", "vddc") }}
{{ mos("P2", d.booster_load, "cg",   "p1",   "vddc", "vddc") }}
{{ mos("BC", d.booster_cap,  "vss",  "cg",   "vss",  "vss") }}
XGS rd rhiw vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ o.gs_l }}

* the two breaks; each closes at DC and the open one is driven at AC
LS    g     gx   {{ 1e-12 if loop_name == "booster" else 1e9 }}
CS    gx    injs {{ 1e-18 if loop_name == "booster" else 1 }}
VS    injs  0    dc 0 ac {{ 0 if loop_name == "booster" else 1 }}
LB    cg    cgx  {{ 1e9 if loop_name == "booster" else 1e-12 }}
CB    cgx   injb {{ 1 if loop_name == "booster" else 1e-18 }}
VB    injb  0    dc 0 ac {{ 1 if loop_name == "booster" else 0 }}
.nodeset v(g)=0.9 v(gx)=0.9 v(rd)={ {{ fractions.rhi }}*vdd } v(cg)=0.8 v(cgx)=0.8
+        v(tail)={vdd-0.6} v(p1)={vdd-0.8} v(f1)=0.3 v(f2)=0.3

.control
op
ac dec 40 1e3 1e10
{%- if loop_name == "booster" %}
let gain = -v(cg) / v(cgx)
{%- else %}
let gain = -v(g) / v(gx)
{%- endif %}
let magnitude = abs(gain)
let phase = 180 + 180 / pi * cph(gain)
meas ac unity when magnitude=1 cross=last
meas ac margin find phase when magnitude=1 cross=last
meas ac low find magnitude at=1e3
let value = unity / 1e6
echo "unity_mhz = $&value"
echo "margin_deg = $&margin"
let value = 20 * log10(low)
echo "gain_low_db = $&value"
.endc
.end
