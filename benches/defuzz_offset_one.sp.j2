* {{ banner }}
{%- from "_defuzz_common.j2" import block, carry_start, carry_done, carry_read with context %}
* Design review case R1: c5 alone at full scale and every consequent at
* {{ middle }} V, so that nothing averages the offsets of the rules, and out - {{ middle }} V.
* The block starts in the offset state (every activation at a ninth of full
* scale), and a transient ramps c5 to full scale and the others to 0, since an
* operating point of this state, far from the first guess, overflows the
* xhigh-poly model on some draws. out is read at {{ "%g" | format(carry.read * 1e9) }} ns, and
* offset_c5_drift_mv is its change over the last {{ "%g" | format((carry.read - carry.before) * 1e9) }} ns.
{%- set ninth = "%.6e" | format(full / 9) %}
{%- set waves = {} %}
{%- for i in rules %}
{%- set target = "%.6e" | format(full if i == 5 else 0) %}
{%- set _ = waves.update({i: "pwl(0 " ~ ninth ~ " " ~ carry_start() ~ " " ~ ninth ~ " " ~ carry_done() ~ " " ~ target ~ ")"}) %}
{%- endfor %}
{{ block(waves=waves) }}

.control
{{- carry_read("level", "offset_c5_drift_mv") }}
let value = (level - {{ middle }}) * 1e3
echo "offset_c5_mv = $&value"
.endc
.end
