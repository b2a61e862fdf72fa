* settle_rc.sp    the settle bench's measurement on four ideal RC edges
{%- from "_defuzz_common.j2" import settle_measure %}
* Written for tests/test_block.py. Each edge steps its own RC section by
* {{ step }} V, and out is their sum over {{ low }} V, so the 1% settling of edge k is
* tau_k ln 100 after a ramp of {{ "%g" | format(rise * 1e9) }} ns.
{%- for edge in edges %}
{%- set k = loop.index %}
{%- set at = "%gn" | format(edge[1] * 1e9) %}
{%- set done = "%gn" | format((edge[1] + rise) * 1e9) %}
V{{ k }}  s{{ k }}  0  pwl(0 0 {{ at }} 0 {{ done }} {{ signs[loop.index0] * step }})
R{{ k }}  s{{ k }}  a{{ k }}  1k
C{{ k }}  a{{ k }}  0  {{ taus[loop.index0] * 1e-3 }}
{%- endfor %}
Bout out 0 V = {{ low }}{% for edge in edges %} + v(a{{ loop.index }}){% endfor %}

.control
tran 0.2n {{ "%gn" | format((edges[-1][1] + window) * 1e9) }} 0 0.5n
{{- settle_measure(edges, window, band) }}
.endc
.end
