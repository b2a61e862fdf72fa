* {{ banner }}
{%- set o = operating %}
{%- macro chain(prefix, start, stop, count, length) -%}
{%- for index in range(count | int) %}
X{{ prefix }}{{ index + 1 }} {{ start if index == 0 else prefix | lower ~ "_" ~ index }} {{ stop if index == (count | int) - 1 else prefix | lower ~ "_" ~ (index + 1) }} vss sky130_fd_pr__res_xhigh_po w={{ o.width }} l={{ length }}
{%- endfor %}
{%- endmacro %}

* input divider of the planned form onto the shared VB
.subckt divider y tap vb vss
{{- chain("RS", "y", "tap", o.units_signal, o.unit_length) }}
{{- chain("RC", "tap", "vb", o.units_common, o.unit_length) }}
.ends divider

* resistive VB from vdd
.subckt vbstring vb vdd vss
XRT vdd vb vss sky130_fd_pr__res_xhigh_po w={{ o.width }} l={{ o.string_top }}
XRB vb  vss vss sky130_fd_pr__res_xhigh_po w={{ o.width }} l={{ o.string_bottom }}
.ends vbstring

* input divider of the pass-conductance form onto VBp
.subckt passdivider y tap vb vss
{{- chain("RS", "y", "tap", o.pass_units_signal, o.unit_length) }}
{{- chain("RC", "tap", "vb", o.pass_units_common, o.unit_length) }}
.ends passdivider

* resistive VBp from vdd
.subckt passstring vb vdd vss
XRT vdd vb vss sky130_fd_pr__res_xhigh_po w={{ o.width }} l={{ o.pass_string_top }}
XRB vb  vss vss sky130_fd_pr__res_xhigh_po w={{ o.width }} l={{ o.pass_string_bottom }}
.ends passstring
