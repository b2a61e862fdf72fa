{#- ==========================================================================
    _defuzz_common.j2    sources and the block of the DEFUZZ benches
    ========================================================================== #}
{#- Stand-ins: ideal sources for the supply, the ibias pin, the consequents
    and the activation currents, which stand for the min cells of the next
    release. The activation sources hang on their own supply vdda, so that
    I(vdd) is the current into vdd and ibias alone. #}
{#- waves maps a rule to the waveform of its activation source and levels
    to the DC level of its consequent. With slopes, each consequent moves by
    its slope times v(k), the level of the source VK, whose waveform vk
    carries the block from one state to the next. #}
{%- macro block(waves={}, levels={}, slopes=none, vk="0") %}
.option itl1=400
Vdd   vdd   0    {vdd}
Vdda  vdda  0    {vdd}
Vss   vss   0    0
IB    vdd   ibias {{ bias_current }}
{%- for i in rules %}
IA{{ i }}   vdda  c{{ i }}  {{ waves.get(i, 0) }}
{%- if slopes is none %}
VY{{ i }}   y{{ i }}   0    {{ levels.get(i, middle) }}
{%- else %}
VY{{ i }}   y{{ i }}   ky{{ i }} {{ levels.get(i, middle) }}
EY{{ i }}   ky{{ i }}  0    k 0 {{ "%.6f" | format(slopes[i - 1]) }}
{%- endif %}
{%- endfor %}
{%- if slopes is not none %}
VK    k     0    {{ vk }}
{%- endif %}
XD {{ pins | join(" ") }} defuzz

* the block's operating point at tt in the offset state, as a first guess
{%- for line in nodesets %}
{{ line }}
{%- endfor %}
{%- endmacro %}

{#- alter lines that set the sources to one state; the activations are
    fractions of full scale #}
{%- macro set_state(activations, consequents) %}
{%- for i in rules %}
alter ia{{ i }} = {{ "%.6e" | format(activations[i - 1] * full) }}
alter vy{{ i }} = {{ "%.6f" | format(consequents[i - 1]) }}
{%- endfor %}
{%- endmacro %}

{#- 1% settling of v(out) after each edge: the time from the edge after which
    out stays within band of its value at the end of the edge's window. The
    largest is printed as settling_ns. edges holds (name, time, ..., final). #}
{%- macro settle_measure(edges, window, band) %}
set settling = 0
{%- for edge in edges %}
{%- set name, at = edge[0], edge[1] %}
{%- set end = "%gn" | format((at + window) * 1e9 - 1) %}
meas tran final_{{ name }} find v(out) at={{ end }}
let miss_{{ name }} = abs(v(out) - final_{{ name }}) - {{ "%g" | format(band) }}
meas tran last_{{ name }} when miss_{{ name }}=0 cross=LAST from={{ "%gn" | format(at * 1e9) }} to={{ end }}
let value = last_{{ name }} * 1e9 - {{ "%g" | format(at * 1e9) }}
echo "settle_{{ name }}_ns = $&value"
if value > $settling
  set settling = "$&value"
end
{%- endfor %}
echo "settling_ns = $settling"
{%- endmacro %}

{#- the transient that carries the block from the offset state into a
    bench's state; it reads out into NAME at carry.read and NAME_before at
    carry.before, and prints NAME_drift_mv as their difference #}
{%- macro carry_start() %}{{ "%gn" | format(carry.start * 1e9) }}{% endmacro %}
{%- macro carry_done() %}{{ "%gn" | format((carry.start + carry.ramp) * 1e9) }}{% endmacro %}
{%- macro carry_read(name, drift) %}
tran 1n {{ "%gn" | format(carry.read * 1e9) }} 0 5n
meas tran {{ name }} find v(out) at={{ "%gn" | format(carry.read * 1e9) }}
meas tran {{ name }}_before find v(out) at={{ "%gn" | format(carry.before * 1e9) }}
let value = abs({{ name }} - {{ name }}_before) * 1e3
echo "{{ drift }} = $&value"
{%- endmacro %}
