* amp_loop.sp    loop gain of the amplifier with its feedback network
{%- from "amp_setup.sp.j2" import circuit, input_level, supplies %}
{%- from "amp_probe.sp.j2" import loop_gain %}
{{ supplies() }}

* out at 0.9 V; copy v takes the voltage injection and copy i the current
VIN   in    vss  {{ input_level(cell, operating, 0.9) }}
{{- circuit(cell, operating, "v", "in") }}
{{- circuit(cell, operating, "i", "in") }}
IINJ  0     inni dc 0 ac 1

.control
{{- loop_gain("vloopv", "outv" if cell == "amp_invert" else "tapv", "innv", "vloopi", "1k", "2g") }}
.endc
.end
