* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
* stand-ins: ideal supply, ibias and consequent sources. Each output is read
* against the levels that reach it, so the string's own mismatch, common to
* every rule, stays out of the tap's figures.
{{ supplies() }}
{{ reference() }}
VY    y     vss  {vdd/2}
{{ tap("XT", "y", "yp", "ym") }}

.control
op
let plus = v(yp) - ({{ operating.alpha }}*v(y) + {{ 1 - operating.alpha }}*v(vb))
let minus = v(ym) - ({{ 1 + operating.alpha }}*v(vp) - {{ operating.alpha }}*v(y))
let value = plus*1e3
echo "offset_plus_mv = $&value"
let value = minus*1e3
echo "offset_minus_mv = $&value"
let value = (plus - minus)*1e3
echo "offset_difference_mv = $&value"
{%- for name in ("vb", "rlo", "rhi") %}
let value = (v({{ name }}) - v(xref.t{{ name }}))*1e3
echo "offset_{{ name }}_mv = $&value"
{%- endfor %}
.endc
.end
