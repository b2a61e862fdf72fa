* {{ banner }}
{%- from "_defuzz_common.j2" import block, carry_start, carry_done with context %}
{%- macro ns(seconds) %}{{ "%gn" | format(seconds * 1e9) }}{% endmacro %}
* c9 alone at full scale with the chip-test consequents (y9 = {{ high }} V), then c9
* steps to {{ ringing.share }} of full scale in {{ "%g" | format(rise * 1e9) }} ns at {{ "%g" | format(ringing.step * 1e9) }} ns. The block starts in the
* offset state, and a transient carries the activations and, through VK, the
* consequents into this state, as in offset_one. out_pp_mv is the
* peak-to-peak of out over the last {{ "%g" | format(ringing.window * 1e6) }} us, the full swing of a block that
* oscillates. out_drift_mv is the change of out over the same window, and
* where it comes near out_pp_mv, out creeps rather than rings. before_pp_mv
* is the peak-to-peak over the {{ "%g" | format((ringing.step - ringing.before) * 1e9) }} ns before the step.
{%- set start = ringing.stop - ringing.window %}
{%- set ninth = "%.6e" | format(full / 9) %}
{%- set slopes = [] %}
{%- set waves = {} %}
{%- for i in rules %}
{%- set _ = slopes.append(chip[i - 1] - middle) %}
{%- set target = "%.6e" | format(full if i == 9 else 0) %}
{%- set wave = "0 " ~ ninth ~ " " ~ carry_start() ~ " " ~ ninth ~ " " ~ carry_done() ~ " " ~ target %}
{%- if i == 9 %}
{%- set wave = wave ~ " " ~ ns(ringing.step) ~ " " ~ target ~ " " ~ ns(ringing.step + rise) ~ " "
                 ~ "%.6e" | format(full * ringing.share) %}
{%- endif %}
{%- set _ = waves.update({i: "pwl(" ~ wave ~ ")"}) %}
{%- endfor %}
{{ block(waves=waves, slopes=slopes, vk="pwl(0 0 " ~ carry_start() ~ " 0 " ~ carry_done() ~ " 1)") }}

.control
tran {{ ns(ringing.max_step) }} {{ ns(ringing.stop) }} 0 {{ ns(ringing.max_step) }}
meas tran out_pp pp v(out) from={{ ns(start) }} to={{ ns(ringing.stop) }}
meas tran out_mean avg v(out) from={{ ns(start) }} to={{ ns(ringing.stop) }}
meas tran out_first find v(out) at={{ ns(start) }}
meas tran out_last find v(out) at={{ ns(ringing.stop) }}
meas tran before_pp pp v(out) from={{ ns(ringing.before) }} to={{ ns(ringing.step) }}
meas tran before_mean avg v(out) from={{ ns(ringing.before) }} to={{ ns(ringing.step) }}
let value = out_pp * 1e3
echo "out_pp_mv = $&value"
echo "out_mean_v = $&out_mean"
let value = (out_last - out_first) * 1e3
echo "out_drift_mv = $&value"
let value = before_pp * 1e3
echo "before_pp_mv = $&value"
echo "before_mean_v = $&before_mean"
.endc
.end
