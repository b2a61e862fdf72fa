* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap, ideal_plus, ideal_minus with context %}
* stand-ins: ideal supply, ibias and consequent sources
{{ supplies() }}
{{ reference() }}
VY    y     vss  0.4
{{ tap("XT", "y", "yp", "ym", level="0.4") }}

.control
dc VY 0.4 1.4 0.01
let error_plus = abs(v(yp) - {{ ideal_plus("v(y)") }})
let error_minus = abs(v(ym) - {{ ideal_minus("v(y)") }})
let error_difference = abs(v(yp) - v(ym) - {{ 2 * operating.alpha }}*(v(y) - v(vdd)/2))
let value = vecmax(error_plus)*1e3
echo "transfer_plus_mv = $&value"
let value = vecmax(error_minus)*1e3
echo "transfer_minus_mv = $&value"
let value = vecmax(error_difference)*1e3
echo "transfer_difference_mv = $&value"
.endc
.end
