* {{ banner }}
{%- set o = operating %}
{%- set rules = range(1, 10) %}

* supplies; the bias leg has its own supply so that I(Vdd) is the servos'
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias leg standing in for the block's bias cell
XB    vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ devices.servo_tail.w }} L={{ devices.servo_tail.l }} nf={{ devices.servo_tail.nf }}
IB    vbp   vss  {{ o.tail_current }}

* replica references; taps and activation currents of each rule
VRL   rlo   vss  {{ o.rlo }}
VRH   rhi   vss  {{ o.rhi }}
Vact  vdda  0    {vdd}
{%- for i in rules %}
VYP{{ i }}  yp{{ i }}  vss  {{ o.vcm }}
VYM{{ i }}  ym{{ i }}  vss  {{ o.vcm }}
IA{{ i }}   vdda  act{{ i }}  0
{%- endfor %}

* nine rules on the two summing nodes
{%- for i in rules %}
X{{ i }}    yp{{ i }} ym{{ i }} sp sm act{{ i }} rlo rhi vbp vdd vss passcell
{%- endfor %}
.nodeset {% for i in rules %}v(x{{ i }}.gate)=1.0 {% endfor %}

.control
{%- for state in states %}

* {{ state.name }}
{%- for i in rules %}
{%- set a = state.activations[i - 1] %}
{%- set y = state.consequents[i - 1] %}
alter ia{{ i }} = {{ a * o.full_scale }}
alter vyp{{ i }} = {{ o.vcm + o.alpha * y }}
alter vym{{ i }} = {{ o.vcm - o.alpha * y }}
{%- endfor %}
op
let value = (v(sp) - v(sm)) / {{ 2 * o.alpha }} * 1e3
echo "f_{{ state.name }}_mv = $&value"
let value = -i(vdd) * 1e6
echo "supply_{{ state.name }}_ua = $&value"
{%- for i in rules if state.activations[i - 1] > 0 %}
let value = (v(act{{ i }}) - {{ o.rhi }}) * 1e3
echo "servo_error_{{ state.name }}_{{ i }}_mv = $&value"
{%- endfor %}
{%- endfor %}
.endc
.end
