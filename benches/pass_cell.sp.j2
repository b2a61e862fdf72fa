* {{ banner }}
{%- set o = operating %}
{%- set step = 0.005 %}
{%- set level = o.alpha * 0.5 %}

* supplies; the bias leg has its own supply so that I(Vdd) is the servo's
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias leg standing in for the block's bias cell
XB    vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ devices.servo_tail.w }} L={{ devices.servo_tail.l }} nf={{ devices.servo_tail.nf }}
IB    vbp   vss  {{ o.tail_current }}

* replica references and the activation current from its own supply
VRL   rlo   vss  {{ o.rlo }}
VRH   rhi   vss  {{ o.rhi }}
Vact  vdda  0    {vdd}
IA    vdda  act  0

* taps and summing nodes held by sources
VYP   yp    vss  {{ o.vcm }}
VSP   sp    vss  {{ o.vcm }}
VYM   ym    vss  {{ o.vcm }}
VSM   sm    vss  {{ o.vcm }}

XDUT  yp ym sp sm act rlo rhi vbp vdd vss passcell
.nodeset v(xdut.gate)=1.0 v(act)={{ o.rhi }}

.control
{%- for name, activation in (("idle", 0.0), ("ninth", 1 / 9), ("full", 1.0)) %}

* {{ name }}: activation {{ "%.4f" | format(activation) }} of full scale
alter ia = {{ activation * o.full_scale }}
alter vyp = {{ o.vcm + step / 2 }}
alter vsp = {{ o.vcm - step / 2 }}
alter vym = {{ o.vcm + step / 2 }}
alter vsm = {{ o.vcm - step / 2 }}
op
let value = v(xdut.gate)
echo "gate_{{ name }}_v = $&value"
{%- if activation > 0 %}
let value = (v(act) - {{ o.rhi }}) * 1e3
echo "servo_error_{{ name }}_mv = $&value"
{%- endif %}
let value = i(vsp) / {{ step }} * 1e6
echo "conductance_plus_{{ name }}_us = $&value"
let value = i(vsm) / {{ step }} * 1e6
echo "conductance_minus_{{ name }}_us = $&value"

* taps equal to the summing nodes, away from the centre
alter vyp = {{ o.vcm + level }}
alter vsp = {{ o.vcm + level }}
alter vym = {{ o.vcm - level }}
alter vsm = {{ o.vcm - level }}
op
let value = i(vsp) * 1e9
echo "injection_plus_{{ name }}_na = $&value"
let value = i(vsm) * 1e9
echo "injection_minus_{{ name }}_na = $&value"
{%- endfor %}

* operating point at full scale with the taps at the centre
alter vyp = {{ o.vcm }}
alter vsp = {{ o.vcm }}
alter vym = {{ o.vcm }}
alter vsm = {{ o.vcm }}
op
let value = v(xdut.gate)
echo "gate_full_v = $&value"
let value = v(vdd) - v(xdut.gate)
echo "source_vsd_full_v = $&value"
let value = v(vdd) - v(xdut.tail)
echo "tail_vsd_full_v = $&value"
let value = -i(vdd) * 1e6
echo "supply_full_ua = $&value"
{%- for name, kind in check_devices %}
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[id]
echo "id_full_{{ name | lower }} = $&value"
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[gm]
echo "gm_full_{{ name | lower }} = $&value"
{%- endfor %}
.endc
.end
