{#- ==========================================================================
    amp_op.sp.j2    supply, headroom, gain and operating point
    ========================================================================== #}
{%- from "amp_setup.sp.j2" import circuit, input_level, supplies %}
{%- set levels = (("0p4", 0.4), ("0p9", 0.9), ("1p4", 1.4)) %}
{{ supplies() }}

.param level = 0.9
VIN   in    vss  {{ input_level(cell, operating, "level") }}
{{- circuit(cell, operating, "", "in") }}

* copy d, on its own supply, takes the differential AC of the open-loop gain
Vddd  vddd  0    {vdd}
VIND  ind   vss  {{ input_level(cell, operating, "level") }} ac 0.5
VACD  acd   vss  dc 0 ac {{ 0.5 if cell == "amp_invert" else -0.5 }}
{{- circuit(cell, operating, "d", "ind", "vddd", "acd") }}

.control
{%- for tag, level in levels %}

* out at {{ level }} V
alterparam level = {{ level }}
reset
op
let value = -i(vdd)
echo "supply_{{ tag }} = $&value"
{%- if level == 0.9 %}
echo "current_mid_supply = $&value"
{%- endif %}
let value = v(out)
echo "out_{{ tag }} = $&value"
{%- for name, kind in check_devices %}
{%- set device = "@m.xdut.x" ~ name | lower ~ ".msky130_fd_pr__" ~ kind ~ "_01v8" %}
let value = abs({{ device }}[vds]) - abs({{ device }}[vdsat])
echo "headroom_{{ tag }}_{{ name | lower }} = $&value"
{%- if level == 0.9 %}
let value = abs({{ device }}[id])
echo "id_mid_{{ name | lower }} = $&value"
let value = {{ device }}[gm]
echo "gm_mid_{{ name | lower }} = $&value"
{%- endif %}
{%- endfor %}
ac lin 1 1 1
{%- if cell == "amp_planned" %}
let value = db(v(outd)/(v(inpd) - v(innd)))
{%- elif cell == "amp_pass" %}
let value = db(v(outd)/((v(inpd) - v(inmd)) - (v(innd) - v(refd))))
{%- else %}
let value = db(v(outd)/((v(refd) - v(inmd)) - (v(innd) - v(refd))))
{%- endif %}
echo "gain_{{ tag }}_db = $&value"
{%- endfor %}
.endc
.end
