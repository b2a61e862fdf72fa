* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, amplifier, ideal_plus, ideal_minus with context %}
{%- from "amp_probe.sp.j2" import loop_gain %}
{%- from "_rule_common.j2" import mos with context %}
{%- set d = rule.devices %}
{%- set full = rule.operating.full_scale %}
{%- set rules = range(1, 10) %}
{%- set side = loop_name[-2:] %}
* stand-ins: ideal supply, ibias and activation currents, and ideal sources
* for the tap stages' outputs at the chip-test consequents. The servo bias is
* written out here so that one of its loops can be broken: level_lo and
* level_hi at the level amplifier's output, follower_lo and follower_hi at
* the flipped follower's gate node lx. The nine rules are real, with s+ and
* s- free as on the readout's gates. Copy v takes the voltage injection and
* copy i the current, each on its own reference.
{{ supplies() }}
Vdda  vdda  0    {vdd}
{%- for s in ("v", "i") %}
{{ reference(s) }}

* bias legs of the boosters and the floor
{{ mos("SN" ~ s, d.bias_copy,  "vbn" ~ s,  "vbp" ~ s,  "vdd", "vdd") }}
{{ mos("DN" ~ s, d.booster_sink, "vbn" ~ s, "vbn" ~ s, "vss", "vss") }}
{{ mos("SC" ~ s, d.bias_copy,  "vbnc" ~ s, "vbp" ~ s,  "vdd", "vdd") }}
{{ mos("DC" ~ s, d.cascode_bias, "vbnc" ~ s, "vbnc" ~ s, "vss", "vss") }}
{{ mos("FS" ~ s, d.floor_source, "fn" ~ s,  "vbp" ~ s, "vdd", "vdd") }}
{{ mos("FN" ~ s, d.floor_ndiode, "fn" ~ s,  "fn" ~ s,  "vss", "vss") }}
{{ mos("FC" ~ s, d.floor_ncopy,  "vfl" ~ s, "fn" ~ s,  "vss", "vss") }}
{{ mos("FD" ~ s, d.floor_pdiode, "vfl" ~ s, "vfl" ~ s, "vdd", "vdd") }}

* level amplifiers and flipped followers of rlo and rhi
{%- for level in ("lo", "hi") %}
{%- set gate = "vg" ~ level ~ s %}
{%- set node = "lx" ~ level ~ s %}
{%- set out = "s" ~ level ~ s %}
{%- if loop_name == "level_" ~ level %}
XA{{ level }}{{ s }} r{{ level }}{{ s }} {{ out }} ag{{ level }}{{ s }} vbp{{ s }} vdd vss tapamps
VLOOP{{ s }} ag{{ level }}{{ s }} {{ gate }} dc 0 ac 0
{%- else %}
XA{{ level }}{{ s }} r{{ level }}{{ s }} {{ out }} {{ gate }} vbp{{ s }} vdd vss tapamps
{%- endif %}
{{ mos("LF" ~ level ~ s, d.level_bias, node, "vbp" ~ s, "vdd", "vdd") }}
{{ mos("LM" ~ level ~ s, d.level, node, gate, out, "vss") }}
{%- if loop_name == "follower_" ~ level %}
VLOOP{{ s }} {{ node }} lg{{ level }}{{ s }} dc 0 ac 0
{{ mos("LN" ~ level ~ s, d.level_sink, out, "lg" ~ level ~ s, "vss", "vss") }}
{{ mos("LC" ~ level ~ s, d.level_cap, "vss", "lg" ~ level ~ s, "vss", "vss") }}
{%- else %}
{{ mos("LN" ~ level ~ s, d.level_sink, out, node, "vss", "vss") }}
{{ mos("LC" ~ level ~ s, d.level_cap, "vss", node, "vss", "vss") }}
{%- endif %}
{%- endfor %}

* nine rules on s+ and s-
{%- for i in rules %}
{%- set y = 0.9 + consequents[i - 1] %}
VP{{ i }}{{ s }} yp{{ i }}{{ s }} vss {{ "{" }}{{ ideal_plus(y) | replace("v(vdd)", "vdd") }}{{ "}" }}
VM{{ i }}{{ s }} ym{{ i }}{{ s }} vss {{ "{" }}{{ ideal_minus(y) | replace("v(vdd)", "vdd") }}{{ "}" }}
IA{{ i }}{{ s }} vdda c{{ i }}{{ s }} {{ "%.6e" | format(activations[i - 1] * full) }}
XR{{ i }}{{ s }} yp{{ i }}{{ s }} ym{{ i }}{{ s }} sp{{ s }} sm{{ s }} c{{ i }}{{ s }} slo{{ s }} shi{{ s }} vbp{{ s }} vbn{{ s }} vbnc{{ s }} vfl{{ s }} vdd vss rule
.nodeset v(c{{ i }}{{ s }})=0.8 v(xr{{ i }}{{ s }}.rd)={ {{ fractions.rhi }}*vdd } v(xr{{ i }}{{ s }}.cg)=0.8
+        v(xr{{ i }}{{ s }}.tail)={vdd-0.6} v(xr{{ i }}{{ s }}.p1)={vdd-0.8}
+        v(xr{{ i }}{{ s }}.f1)=0.3 v(xr{{ i }}{{ s }}.f2)=0.3
{%- endfor %}
.nodeset v(sp{{ s }})={ {{ fractions.vcm }}*vdd } v(sm{{ s }})={ {{ fractions.vcm }}*vdd }
+        v(vbn{{ s }})=0.75 v(vbnc{{ s }})=1.0 v(vfl{{ s }})={vdd-0.45} v(fn{{ s }})=0.45
+        v(slo{{ s }})={ {{ fractions.rlo }}*vdd } v(shi{{ s }})={ {{ fractions.rhi }}*vdd }
+        v(vglo{{ s }})=1.0 v(vghi{{ s }})=1.05 v(lxlo{{ s }})=0.7 v(lxhi{{ s }})=0.65
{%- for level in ("lo", "hi") %}
{{- amplifier("xa" ~ level ~ s) }}
{%- endfor %}
{%- endfor %}
{%- if loop_name.startswith("level_") %}
IINJ  0     vg{{ side }}i dc 0 ac 1
{%- else %}
IINJ  0     lg{{ side }}i dc 0 ac 1
{%- endif %}

.control
{%- if loop_name.startswith("level_") %}
{{- loop_gain("vloopv", "ag" ~ side ~ "v", "vg" ~ side ~ "v", "vloopi", "1e3", "2g") }}
{%- else %}
{{- loop_gain("vloopv", "lx" ~ side ~ "v", "lg" ~ side ~ "v", "vloopi", "1e3", "2g") }}
{%- endif %}
* the least distance of the loop gain from -1 over the band, which a second
* rise of the gain above unity past the first crossing also shows
let modulus = mag(1 + tl)
meas ac modulus_min min modulus
echo "modulus_min = $&modulus_min"
meas ac late_peak_db max tl_db from=$&ugf to=2e9
echo "late_peak_db = $&late_peak_db"
.endc
.end
