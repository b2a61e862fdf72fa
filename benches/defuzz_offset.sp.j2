* {{ banner }}
{%- from "_defuzz_common.j2" import block, carry_start, carry_done, carry_read with context %}
* Offset state of architecture section 10: every activation at a ninth of
* full scale (one full rule in total), every consequent at {{ middle }} V, and
* out - {{ middle }} V at the operating point.
* A transient then ramps VK from 0 to 1, which carries the consequents to
* those of the chip test at the same activations, whose ideal F is 0, for the
* spread of F read at {{ "%g" | format(carry.read * 1e9) }} ns. A DC sweep of VK in its place fails to converge on
* draws where a rule's replica window nearly closes, and gmin stepping then
* overflows the xhigh-poly model. spread_drift_mv is the change of out over
* the last {{ "%g" | format((carry.read - carry.before) * 1e9) }} ns, which shows that the read is settled.
{%- set slopes = [] %}
{%- set waves = {} %}
{%- for i in rules %}
{%- set _ = slopes.append(chip[i - 1] - middle) %}
{%- set _ = waves.update({i: "%.6e" | format(full / 9)}) %}
{%- endfor %}
{%- set mean = chip | sum / 9 %}
{{ block(waves=waves, slopes=slopes, vk="pwl(0 0 " ~ carry_start() ~ " 0 " ~ carry_done() ~ " 1)") }}

.control
op
let value = (v(out) - {{ middle }}) * 1e3
echo "offset_mv = $&value"
let value = -i(vdd) * 1e6
echo "offset_supply_ua = $&value"
{{- carry_read("chip", "spread_drift_mv") }}
let value = (chip - {{ "%.6f" | format(mean) }}) * 1e3
echo "spread_mv = $&value"
.endc
.end
