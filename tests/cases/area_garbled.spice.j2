* garbled cell for the instance count parser: MB has lost the quotes of its name
{%- set d = devices %}

.subckt garbled a b vdd vss
{{ mos(MB, d.nbias, "a", "a", "vss", "vss") }}
{{ mos("MS", d.source, "b", "a", "vdd", "vdd") }}
.ends garbled
