* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference with context %}
{%- from "_rule_common.j2" import servo_bias, source, rule_instance with context %}
{%- set full = rule.operating.full_scale %}
* stand-ins: ideal supply, ibias and activation sources; both ends of each
* pass device are held by ideal sources, as the instrument that reads its
* conductance, 5 mV apart about the reference's vcm
{{ supplies() }}
{{ reference() }}
{{ servo_bias() }}
Vdda  vdda  0    {vdd}
EYP   ypc   vss  vcm  vss  1
VYP   yp    ypc  0.0025
VSP   sp    yp   -0.005
EYM   ymc   vss  vcm  vss  1
VYM   ym    ymc  -0.0025
VSM   sm    ym   0.005
{{ source(1, "c", 0) }}
{{ rule_instance("XR1", "yp", "ym", "sp", "sm", "c") }}

.control
{%- for name, level in levels %}

* {{ name }}
alter ia1 = {{ level * full }}
op
let value = i(vsp) / 0.005 * 1e6
echo "conductance_plus_{{ name }}_us = $&value"
let value = -i(vsm) / 0.005 * 1e6
echo "conductance_minus_{{ name }}_us = $&value"
let value = v(c)
echo "gate_{{ name }}_v = $&value"
let value = (v(xr1.rd) - v(rhiw)) * 1e3
echo "drain_error_{{ name }}_mv = $&value"
let value = (v(rhiw) - v(rlow)) * 1e3
echo "vr_{{ name }}_mv = $&value"
let value = -i(vddc) * 1e6
echo "supply_{{ name }}_ua = $&value"
let value = v(vdda) - v(c)
echo "source_vsd_{{ name }}_v = $&value"
{%- endfor %}
.endc
.end
