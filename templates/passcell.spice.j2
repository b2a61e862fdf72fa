* {{ banner }}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

.subckt passcell yp ym sp sm act rlo rhi vbp vdd vss

* pass pair and replica on one gate
{{ mos("PP", d.pass, "yp",  "gate", "sp",  "vss") }}
{{ mos("PM", d.pass, "ym",  "gate", "sm",  "vss") }}
{{ mos("R",  d.pass, "act", "gate", "rlo", "vss") }}

* servo, input pair in its own well
{{ mos("T",  d.servo_tail,   "tail", "vbp", "vdd",  "vdd") }}
{{ mos("I1", d.servo_in,     "d1",   "rhi", "tail", "tail") }}
{{ mos("I2", d.servo_in,     "d2",   "act", "tail", "tail") }}
{{ mos("L1", d.servo_load,   "d1",   "d1",  "vss",  "vss") }}
{{ mos("L2", d.servo_load,   "d2",   "d1",  "vss",  "vss") }}
{{ mos("G",  d.servo_gain,   "gate", "d2",  "vss",  "vss") }}
{{ mos("S",  d.servo_source, "gate", "vbp", "vdd",  "vdd") }}
XC gate d2 sky130_fd_pr__cap_mim_m3_1 W={{ operating.capacitor }} L={{ operating.capacitor }}

.ends passcell
