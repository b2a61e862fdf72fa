* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
* stand-ins: ideal supply, ibias and consequent sources, and ideal currents
* at yp and ym for the pass devices
{{ supplies() }}
{{ reference() }}
VY    y     vss  0.9
IYP   vss   yp   0
IYM   vss   ym   0
{{ tap("XT", "y", "yp", "ym", level="0.9") }}

.control
{%- for tag, level in (("0p4", 0.4), ("0p9", 0.9), ("1p4", 1.4)) %}
alter @vy[dc] = {{ level }}
{%- for side in ("plus", "minus") %}
{%- set source = "@iyp[dc]" if side == "plus" else "@iym[dc]" %}
{%- set node = "yp" if side == "plus" else "ym" %}
alter {{ source }} = {{ injection }}
op
let high = v({{ node }})
set high = "$&high"
alter {{ source }} = {{ -injection }}
op
let value = ($high - v({{ node }}))/{{ 2 * injection }}
echo "rout_{{ side }}_{{ tag }}_ohm = $&value"
alter {{ source }} = 0
{%- endfor %}
{%- endfor %}
.endc
.end
