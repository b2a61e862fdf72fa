* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
{%- from "_rule_common.j2" import servo_bias, rule_instance with context %}
{%- set full = rule.operating.full_scale %}
{%- set rules = range(1, 10) %}
{%- set count = states | length %}
* stand-ins: ideal supply, ibias, consequent and activation sources. The
* states follow one another in one transient, {{ hold }} ns each with a
* {{ ramp }} ns ramp, and s+ - s- is read at the end of each by an ideal
* difference. Two copies of the tap stage at y = 0.4 V and 1.4 V map it back
* onto the consequents' scale, as the readout's loop through a copy of the
* tap path will.
{{ supplies() }}
{{ reference() }}
{{ servo_bias() }}
Vdda  vdda  0    {vdd}
{%- for i in rules %}
VY{{ i }}   y{{ i }}   vss  pwl(0 {{ 0.9 + states[0].consequents[i - 1] }}
{%- for state in states[1:] %}
+ {{ loop.index * hold - ramp }}n {{ 0.9 + states[loop.index - 1].consequents[i - 1] }} {{ loop.index * hold }}n {{ 0.9 + state.consequents[i - 1] }}
{%- endfor %})
{{ tap("XT" ~ i, "y" ~ i, "yp" ~ i, "ym" ~ i) }}
IA{{ i }}   vdda  c{{ i }}   pwl(0 {{ states[0].activations[i - 1] * full }}
{%- for state in states[1:] %}
+ {{ loop.index * hold - ramp }}n {{ states[loop.index - 1].activations[i - 1] * full }} {{ loop.index * hold }}n {{ state.activations[i - 1] * full }}
{%- endfor %})
{{ rule_instance("XR" ~ i, "yp" ~ i, "ym" ~ i, "sp", "sm", "c" ~ i) }}
{%- endfor %}

* copies of the tap stage at the ends of the range
VLO   ylo   vss  0.4
VHI   yhi   vss  1.4
{{ tap("XTL", "ylo", "lp", "lm", level="0.4") }}
{{ tap("XTH", "yhi", "hp", "hm", level="1.4") }}
.nodeset v(sp)={ {{ fractions.vcm }}*vdd } v(sm)={ {{ fractions.vcm }}*vdd }

.control
tran 1n {{ count * hold }}n 0 {{ step }}n
let diff = v(sp) - v(sm)
let low = v(lp) - v(lm)
let high = v(hp) - v(hm)
let supply = -i(vddc)
{%- for state in states %}
meas tran d_{{ state.name }} find diff at={{ loop.index * hold - ramp - 1 }}n
meas tran s_{{ state.name }} find supply at={{ loop.index * hold - ramp - 1 }}n
{%- endfor %}
meas tran d_low find low at={{ hold - ramp - 1 }}n
meas tran d_high find high at={{ hold - ramp - 1 }}n
{%- for state in states %}
let value = (0.4 + (d_{{ state.name }} - d_low) / (d_high - d_low) - 0.9) * 1e3
echo "f_{{ state.name }}_mv = $&value"
let value = s_{{ state.name }} * 1e6
echo "rules_supply_{{ state.name }}_ua = $&value"
{%- endfor %}
.endc
.end
