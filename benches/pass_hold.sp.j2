* {{ banner }}
{%- set o = operating %}
{%- set current = activation * o.full_scale %}

* supplies; the bias leg has its own supply
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias leg standing in for the block's bias cell
XB    vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ devices.servo_tail.w }} L={{ devices.servo_tail.l }} nf={{ devices.servo_tail.nf }}
IB    vbp   vss  {{ o.tail_current }}

* replica references and taps at the centre; the activation steps by a tenth
* at {{ t_kick }} ns
VRL   rlo   vss  {{ o.rlo }}
VRH   rhi   vss  {{ o.rhi }}
Vact  vdda  0    {vdd}
IA    vdda  act  pwl(0 {{ current }} {{ t_kick }}n {{ current }} {{ t_kick + 1 }}n {{ 1.1 * current }})
VYP   yp    vss  {{ o.vcm }}
VSP   sp    vss  {{ o.vcm }}
VYM   ym    vss  {{ o.vcm }}
VSM   sm    vss  {{ o.vcm }}

XDUT  yp ym sp sm act rlo rhi vbp vdd vss passcell
.nodeset v(xdut.gate)=1.0 v(act)={{ o.rhi }}

.control
tran 1n {{ t_end }}n 0 2n
meas tran gate_low  min v(xdut.gate) from={{ t_end - t_window }}n to={{ t_end }}n
meas tran gate_high max v(xdut.gate) from={{ t_end - t_window }}n to={{ t_end }}n
let value = (gate_high - gate_low) * 1e3
echo "gate_swing_mv = $&value"
.endc
.end
