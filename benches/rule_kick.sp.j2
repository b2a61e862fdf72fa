* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
{%- from "_rule_common.j2" import servo_bias, rule_instance with context %}
{%- set full = rule.operating.full_scale %}
{%- set swing = 0.5 %}
* stand-ins: ideal supply, ibias, consequent and activation sources, and a
* capacitor on each summing node for the readout's input. Rule 1 holds full
* scale on y1 = 0.4 V; rule 9 on y9 = 1.4 V turns on at {{ t_step }} ns.
{%- if ramp %} Its gate is
* driven by an ideal ramp, so the kick of its pass devices comes without
* the servo.
{%- endif %}
{{ supplies() }}
{{ reference() }}
{{ servo_bias() }}
Vdda  vdda  0    {vdd}

VY1   y1    vss  {vdd/2 - {{ swing }}}
VY9   y9    vss  {vdd/2 + {{ swing }}}
{{ tap("XT1", "y1", "yp1", "ym1") }}
{{ tap("XT9", "y9", "yp9", "ym9") }}

IA1   vdda  c1   {{ full }}
{{ rule_instance("XR1", "yp1", "ym1", "sp", "sm", "c1") }}
{%- if ramp %}
VG9   c9    vss  pwl(0 {{ gate_idle }} {{ t_step }}n {{ gate_idle }} {{ t_step + ramp_ns }}n {{ gate_full }})
{%- else %}
IA9   vdda  c9   pwl(0 0 {{ t_step }}n 0 {{ t_step + 1 }}n {{ full }})
{%- endif %}
{{ rule_instance("XR9", "yp9", "ym9", "sp", "sm", "c9") }}
CSP   sp    vss  {{ node_load }}
CSM   sm    vss  {{ node_load }}

.control
tran 0.1n {{ t_end }}n 0 0.2n
let f = (v(sp) - v(sm)) / {{ 2 * rule.operating.alpha }}
let kick = (v(yp9) - v(ym9))
set wr_singlescale
set wr_vecnames
wrdata kick.txt f kick v(yp9) v(ym9)
let value = length(f)
echo "points = $&value"
.endc
.end
