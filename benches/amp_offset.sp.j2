* amp_offset.sp    input offset of both amplifiers, one mismatch sample

* the divider is ideal here; its own mismatch is the dividers' share
{%- from "amp_setup.sp.j2" import circuit, input_level, supplies %}
{{ supplies() }}
{%- for form in forms %}

* {{ form.cell }} with out at 0.9 V
VIN_{{ form.cell }} in_{{ form.cell }} vss {{ input_level(form.cell, form.operating, 0.9) }}
{{- circuit(form.cell, form.operating, "_" ~ form.cell, "in_" ~ form.cell, ideal=true) }}
{%- endfor %}

.control
op
{%- for form in forms %}
let value = (v(inp_{{ form.cell }}) - v(inn_{{ form.cell }})) * 1e3
echo "offset_{{ form.cell }}_mv = $&value"
{%- endfor %}
.endc
.end
