* {{ banner }}
{%- from "_defuzz_common.j2" import block, settle_measure with context %}
* c1 at full scale with y1 = {{ low }} V, then c9 steps from 0 to full scale
* in {{ "%g" | format(rise * 1e9) }} ns with y9 = {{ high }} V, and back (architecture, section 10); then the
* mirror of design review case R3, c9 held at full scale while c1 steps off
* and on. Each edge is judged over {{ "%g" | format(window * 1e9) }} ns: the time after it from which
* out stays within {{ "%g" | format(band * 1e3) }} mV (1% of the {{ "%g" | format(step) }} V step) of its value at the end
* of the window. The larger of the four edges is the figure.
{%- set setup = 3 * window %}
{#- the c9 edge at three windows sets up the mirrored sequence #}
{%- set sequence = [(edges[0][1], 1.0, 1.0), (edges[1][1], 1.0, 0.0), (setup, 1.0, 1.0),
                    (edges[2][1], 0.0, 1.0), (edges[3][1], 1.0, 1.0)] %}
{%- set c1 = namespace(text="0 " ~ full, last=1.0) %}
{%- set c9 = namespace(text="0 0", last=0.0) %}
{%- for at, one, nine in sequence %}
{%- set begin = "%gn" | format(at * 1e9) %}
{%- set done = "%gn" | format((at + rise) * 1e9) %}
{%- set c1.text = c1.text ~ " " ~ begin ~ " " ~ c1.last * full ~ " " ~ done ~ " " ~ one * full %}
{%- set c1.last = one %}
{%- set c9.text = c9.text ~ " " ~ begin ~ " " ~ c9.last * full ~ " " ~ done ~ " " ~ nine * full %}
{%- set c9.last = nine %}
{%- endfor %}
{%- set stop = edges[3][1] + window %}
{{ block(waves={1: "pwl(" ~ c1.text ~ ")", 9: "pwl(" ~ c9.text ~ ")"}, levels={1: low, 9: high}) }}

.control
tran 0.5n {{ "%gn" | format(stop * 1e9) }} 0 2n
{{- settle_measure(edges, window, band) }}
.endc
.end
