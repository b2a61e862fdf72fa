* amp_offset.sp    input offset of the amplifiers, one mismatch sample

* the divider is ideal here; its own mismatch is the dividers' share
{%- from "amp_setup.sp.j2" import circuit, input_level, supplies %}
{{ supplies() }}
{%- for form in forms %}
{%- for tag, level in (("", 0.9), ("_high", 1.4)) if form.cell != "amp_planned" or not tag %}
{%- set s = "_" ~ form.cell ~ tag %}

* {{ form.cell }} with out at {{ level }} V
VIN{{ s }} in{{ s }} vss {{ input_level(form.cell, form.operating, level) }}
{{- circuit(form.cell, form.operating, s, "in" ~ s, ideal=true) }}
{%- endfor %}
{%- endfor %}

.control
op
{%- for form in forms %}
{%- for tag in ("", "_high") if form.cell != "amp_planned" or not tag %}
{%- set s = "_" ~ form.cell ~ tag %}
{%- if form.cell == "amp_planned" %}
let value = (v(inp{{ s }}) - v(inn{{ s }})) * 1e3
{%- elif form.cell == "amp_pass" %}
let value = ((v(inp{{ s }}) - v(inm{{ s }})) - (v(inn{{ s }}) - v(ref{{ s }}))) * 1e3
{%- else %}
let value = ((v(ref{{ s }}) - v(inm{{ s }})) - (v(inn{{ s }}) - v(ref{{ s }}))) * 1e3
{%- endif %}
echo "offset_{{ form.cell }}{{ tag }}_mv = $&value"
{%- endfor %}
{%- endfor %}
.endc
.end
