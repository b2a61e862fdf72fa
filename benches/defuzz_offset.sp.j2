* {{ banner }}
{%- from "_defuzz_common.j2" import block with context %}
* Offset state of architecture section 10: every activation at a ninth of
* full scale (one full rule in total), every consequent at {{ middle }} V, and
* out - {{ middle }} V. A DC sweep of VK then carries the consequents to those of the
* chip test at the same activations, whose ideal F is 0, for the spread of F.
* The sweep keeps Newton's method near a solution, since an operating point
* far from the first guess overflows the xhigh-poly model under mismatch.
{%- set slopes = [] %}
{%- set waves = {} %}
{%- for i in rules %}
{%- set _ = slopes.append(chip[i - 1] - middle) %}
{%- set _ = waves.update({i: "%.6e" | format(full / 9)}) %}
{%- endfor %}
{%- set mean = chip | sum / 9 %}
{{ block(waves=waves, slopes=slopes) }}

.control
op
let value = (v(out) - {{ middle }}) * 1e3
echo "offset_mv = $&value"
let value = -i(vdd) * 1e6
echo "offset_supply_ua = $&value"
dc vk 0 1 0.125
meas dc chip find v(out) at=1
let value = (chip - {{ "%.6f" | format(mean) }}) * 1e3
echo "spread_mv = $&value"
.endc
.end
