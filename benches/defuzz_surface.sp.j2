* {{ banner }}
{%- from "_defuzz_common.j2" import block, set_state with context %}
* DC operating points of the block at the 121 points of the chip-test surface,
* the offset state and the cases of the design review (case R2 at the ends of
* the supply range is the surface_supply bench's). out is held against
* 0.9 V + F of the reference model, and I(vdd), which carries ibias too, is
* the supply. The activations are c_i = a_i x {{ full * 1e6 }} uA.
{{ block() }}

.control
set worst = 0
set worst_x1 = 0
set worst_x2 = 0
set supply = 0
set r2 = 0
set idle_max = -1
set idle_min = 10
{%- for s in states %}

* {{ s.name }}
{{- set_state(s.activations, s.consequents) }}
op
let err = abs(v(out) - {{ "%.6f" | format(s.ideal) }}) * 1e3
let signed = (v(out) - {{ "%.6f" | format(s.ideal) }}) * 1e3
let current = -i(vdd) * 1e6
let level = v(out)
{%- if s.kind in ("point", "offset") %}
if current > $supply
  set supply = "$&current"
end
{%- endif %}
{%- if s.kind == "point" %}
if err > $worst
  set worst = "$&err"
  set worst_x1 = {{ s.x1 }}
  set worst_x2 = {{ s.x2 }}
end
{%- elif s.kind == "r2" %}
if err > $r2
  set r2 = "$&err"
end
{%- elif s.kind == "idle" %}
if level > $idle_max
  set idle_max = "$&level"
end
if level < $idle_min
  set idle_min = "$&level"
end
{%- elif s.kind == "offset" %}
echo "offset_state_mv = $&signed"
{%- else %}
echo "{{ s.name }}_error_mv = $&signed"
{%- endif %}
{%- if s.kind == "two_rule" %}
echo "two_rule_v = $&level"
{%- endif %}
{%- endfor %}

* finding 25: the change of out over the idle consequent's sweep, ideally 0
let change = ($idle_max - $idle_min) * 1e3
echo "idle_change_mv = $&change"

echo "error_mv = $worst"
echo "worst_x1 = $worst_x1"
echo "worst_x2 = $worst_x2"
echo "supply_ua = $supply"
echo "r2_error_mv = $r2"
.endc
.end
