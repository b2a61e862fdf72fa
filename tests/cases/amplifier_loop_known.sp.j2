* amplifier_loop_known.sp    double injection on a loop of known return ratio
{%- from "amp_probe.sp.j2" import loop_gain %}

* a controlled source of gain -{{ gain }} drives {{ ro }} Ohm into a node with
* {{ c1 }} F to ground, and {{ rf }} Ohm on to the input, which holds
* {{ rin }} Ohm and {{ cin }} F; copy v takes the voltage and copy i the current
{%- for s in ("v", "i") %}
E{{ s }}    e{{ s }}   0    b{{ s }} 0 -{{ gain }}
RO{{ s }}   e{{ s }}   o{{ s }}  {{ ro }}
C1{{ s }}   o{{ s }}   0    {{ c1 }}
RF{{ s }}   o{{ s }}   a{{ s }}  {{ rf }}
VLOOP{{ s }} a{{ s }} b{{ s }} dc 0 ac 0
RIN{{ s }}  b{{ s }}   0    {{ rin }}
CIN{{ s }}  b{{ s }}   0    {{ cin }}
{%- endfor %}
IINJ  0     bi   dc 0 ac 1

.control
{{- loop_gain("vloopv", "av", "bv", "vloopi", "1k", "10g") }}
.endc
.end
