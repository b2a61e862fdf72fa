* {{ banner }}
{%- from "_defuzz_common.j2" import block with context %}
* Finding 25 and case R2: each rule alone at full scale with its consequent
* at {{ high }} V and every other consequent at {{ low }} V, with vdd at {{ supply_cases | join(" V and ") }} V.
* The block starts in the offset state at the corner's supply and is carried
* through the cases by one transient, {{ "%g" | format(hold * 1e9) }} ns a case, since an operating
* point of a case far from the first guess overflows the xhigh-poly model.
* ibias is unchanged, and out is read at the end of each case.
{%- set r2 = states | selectattr("kind", "equalto", "r2") | list %}
{%- set seq = namespace(t=hold, vdd="0 {vdd} " ~ ("%gn" | format(hold * 1e9)) ~ " {vdd}", reads=[]) %}
{%- set waves = {} %}
{%- set levels = {} %}
{%- for i in rules %}
{%- set _ = waves.update({i: "0 " ~ ("%.6e" | format(full / 9)) ~ " " ~ ("%gn" | format(hold * 1e9)) ~ " " ~ ("%.6e" | format(full / 9))}) %}
{%- set _ = levels.update({i: "0 " ~ middle ~ " " ~ ("%gn" | format(hold * 1e9)) ~ " " ~ middle}) %}
{%- endfor %}
{%- for target in supply_cases %}
{%- for s in r2 %}
{%- set begin = "%gn" | format(seq.t * 1e9) %}
{%- set done = "%gn" | format((seq.t + ramp) * 1e9) %}
{%- set seq.vdd = seq.vdd ~ " " ~ done ~ " " ~ target %}
{%- for i in rules %}
{%- set _ = waves.update({i: waves[i] ~ " " ~ done ~ " " ~ ("%.6e" | format(s.activations[i - 1] * full))}) %}
{%- set _ = levels.update({i: levels[i] ~ " " ~ done ~ " " ~ ("%.6f" | format(s.consequents[i - 1]))}) %}
{%- endfor %}
{%- set seq.t = seq.t + hold %}
{%- set _ = seq.reads.append(("%.2f" | format(target) | replace(".", "v"), seq.t, s.ideal)) %}
{%- for i in rules %}
{%- set _ = waves.update({i: waves[i] ~ " " ~ ("%gn" | format(seq.t * 1e9)) ~ " " ~ ("%.6e" | format(s.activations[i - 1] * full))}) %}
{%- set _ = levels.update({i: levels[i] ~ " " ~ ("%gn" | format(seq.t * 1e9)) ~ " " ~ ("%.6f" | format(s.consequents[i - 1]))}) %}
{%- endfor %}
{%- set seq.vdd = seq.vdd ~ " " ~ ("%gn" | format(seq.t * 1e9)) ~ " " ~ target %}
{%- endfor %}
{%- endfor %}
.option itl1=400
Vdd   vdd   0    pwl({{ seq.vdd }})
Vdda  vdda  0    {vdd}
Vss   vss   0    0
IB    vdd   ibias {{ bias_current }}
{%- for i in rules %}
IA{{ i }}   vdda  c{{ i }}  pwl({{ waves[i] }})
VY{{ i }}   y{{ i }}   0    pwl({{ levels[i] }})
{%- endfor %}
XD {{ pins | join(" ") }} defuzz

* the block's operating point at tt in the offset state, as a first guess
{%- for line in nodesets %}
{{ line }}
{%- endfor %}

.control
tran 1n {{ "%gn" | format(seq.t * 1e9) }} 0 5n
{%- for tag in supply_cases %}
{%- set tag = "%.2f" | format(tag) | replace(".", "v") %}
set r2_{{ tag }} = 0
{%- endfor %}
{%- for tag, at, ideal in seq.reads %}
meas tran level_{{ loop.index }} find v(out) at={{ "%gn" | format(at * 1e9 - 2) }}
let err = abs(level_{{ loop.index }} - {{ "%.6f" | format(ideal) }}) * 1e3
if err > $r2_{{ tag }}
  set r2_{{ tag }} = "$&err"
end
{%- endfor %}
{%- for tag in supply_cases %}
{%- set tag = "%.2f" | format(tag) | replace(".", "v") %}
echo "r2_{{ tag }}_error_mv = $r2_{{ tag }}"
{%- endfor %}
.endc
.end
