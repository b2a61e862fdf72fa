* {{ banner }}
{%- from "_defuzz_common.j2" import block, carry_start, carry_done with context %}
{%- macro ns(seconds) %}{{ "%gn" | format(seconds * 1e9) }}{% endmacro %}
{%- macro us(seconds) %}{{ "%g" | format(seconds * 1e6) }}{% endmacro %}
* Two states in one transient, both with the chip-test consequents: c9 alone
* at full scale (y9 = {{ high }} V), then case R2 with c5 and c9 at full scale
* (y5 = {{ middle }} V, y9 = {{ high }} V). The block starts in the offset state, and a
* transient carries the activations and, through VK, the consequents into the
* first state, as in offset_one. At {{ us(ringing.length) }} us c5 and c9 ramp to full scale over
* {{ "%g" | format(ringing.ramp * 1e9) }} ns. In each state c9 steps to {{ ringing.share }} of full scale in {{ "%g" | format(rise * 1e9) }} ns at
* {{ "%g" | format(ringing.step * 1e9) }} ns after the state's start, and each state prints its own figures
* (suffix alone or r2). out_pp is the peak-to-peak of out over the state's last
* {{ us(ringing.window) }} us, the full swing of a block that oscillates, and out_pp_mv is the larger
* of the two. Where out_drift, the change of out over the same window, comes
* near out_pp, out creeps rather than rings. before_pp is the peak-to-peak
* over the {{ "%g" | format((ringing.step - ringing.before) * 1e9) }} ns before the step. out_level is the mean over the window
* less the state's centre of gravity, and level_error_mv the larger in size.
* Beyond the state band a state is not the one meant, and out_pp_mv is not
* printed.
{%- set length = ringing.length %}
{%- set ninth = "%.6e" | format(full / 9) %}
{%- set top = "%.6e" | format(full) %}
{%- set zero = "%.6e" | format(0) %}
{%- set low = "%.6e" | format(full * ringing.share) %}
{%- set slopes = [] %}
{%- set waves = {} %}
{%- for i in rules %}
{%- set _ = slopes.append(chip[i - 1] - middle) %}
{%- set points = [("0", ninth), (carry_start(), ninth), (carry_done(), top if i == 9 else zero)] %}

{#- c9 alone: the step #}
{%- if i == 9 %}
{%- set _ = points.extend([(ns(ringing.step), top), (ns(ringing.step + rise), low)]) %}
{%- endif %}

{#- case R2: the ramp and the step #}
{%- if i in (5, 9) %}
{%- set _ = points.extend([(ns(length), low if i == 9 else zero), (ns(length + ringing.ramp), top)]) %}
{%- endif %}
{%- if i == 9 %}
{%- set _ = points.extend([(ns(length + ringing.step), top),
                            (ns(length + ringing.step + rise), low)]) %}
{%- endif %}
{%- set _ = waves.update({i: "pwl(" ~ points | map("join", " ") | join(" ") ~ ")"}) %}
{%- endfor %}
{{ block(waves=waves, slopes=slopes, vk="pwl(0 0 " ~ carry_start() ~ " 0 " ~ carry_done() ~ " 1)") }}

.control
tran {{ ns(ringing.max_step) }} {{ ns(2 * length) }} 0 {{ ns(ringing.max_step) }}
{%- set share = ringing.share %}
{%- set centres = {"alone": chip[8], "r2": (share * chip[8] + chip[4]) / (share + 1)} %}
{%- for name, label, begin in (("alone", "c9 alone", 0), ("r2", "case R2", length)) %}
{%- set start, stop = begin + length - ringing.window, begin + length %}

* {{ label }}
meas tran out_pp_{{ name }} pp v(out) from={{ ns(start) }} to={{ ns(stop) }}
meas tran out_mean_{{ name }} avg v(out) from={{ ns(start) }} to={{ ns(stop) }}
meas tran out_first_{{ name }} find v(out) at={{ ns(start) }}
meas tran out_last_{{ name }} find v(out) at={{ ns(stop) }}
meas tran before_pp_{{ name }} pp v(out) from={{ ns(begin + ringing.before) }} to={{ ns(begin + ringing.step) }}
meas tran before_mean_{{ name }} avg v(out) from={{ ns(begin + ringing.before) }} to={{ ns(begin + ringing.step) }}
let value = out_pp_{{ name }} * 1e3
echo "out_pp_{{ name }}_mv = $&value"
echo "out_mean_{{ name }}_v = $&out_mean_{{ name }}"
let value = (out_last_{{ name }} - out_first_{{ name }}) * 1e3
echo "out_drift_{{ name }}_mv = $&value"
let value = before_pp_{{ name }} * 1e3
echo "before_pp_{{ name }}_mv = $&value"
echo "before_mean_{{ name }}_v = $&before_mean_{{ name }}"
let level_{{ name }} = (out_mean_{{ name }} - {{ "%.6f" | format(centres[name]) }}) * 1e3
echo "out_level_{{ name }}_mv = $&level_{{ name }}"
{%- endfor %}

* the state farther from its centre of gravity
if abs(level_alone) > abs(level_r2)
  let level = abs(level_alone)
else
  let level = abs(level_r2)
end
echo "level_error_mv = $&level"

* the worse state, printed only where both states are the ones meant, since an
* operating point that lands elsewhere can sit still
if out_pp_alone > out_pp_r2
  let value = out_pp_alone * 1e3
else
  let value = out_pp_r2 * 1e3
end
if level > {{ "%g" | format(ringing.state_band * 1e3) }}
  echo "ringing: a state sits $&level mV off its centre of gravity, out_pp_mv is not read"
else
  echo "out_pp_mv = $&value"
end
.endc
.end
