* {{ banner }}
{%- set o = operating %}
{%- set rules = range(1, 10) %}
{%- set swing = o.alpha * 0.5 %}

* supplies; the bias leg has its own supply so that I(Vdd) is the servos'
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias leg standing in for the block's bias cell
XB    vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ devices.servo_tail.w }} L={{ devices.servo_tail.l }} nf={{ devices.servo_tail.nf }}
IB    vbp   vss  {{ o.tail_current }}

* replica references
VRL   rlo   vss  {{ o.rlo }}
VRH   rhi   vss  {{ o.rhi }}

* rule 1 at full scale with y1 = 0.4 V; its taps move by a small difference at
* {{ t_nudge }} ns to show the node pole
VYP1  yp1   vss  pwl(0 {{ o.vcm - swing }} {{ t_nudge }}n {{ o.vcm - swing }} {{ t_nudge + 0.1 }}n {{ o.vcm - swing + nudge / 2 }})
VYM1  ym1   vss  pwl(0 {{ o.vcm + swing }} {{ t_nudge }}n {{ o.vcm + swing }} {{ t_nudge + 0.1 }}n {{ o.vcm + swing - nudge / 2 }})
Vact  vdda  0    {vdd}
IA1   vdda  act1 {{ o.full_scale }}

* rule 9 with y9 = 1.4 V steps from zero to full scale at {{ t_step }} ns and back to
* zero at {{ t_fall }} ns, through a pfet mirror standing in for the min cell's output
VYP9  yp9   vss  {{ o.vcm + swing }}
VYM9  ym9   vss  {{ o.vcm - swing }}
XMD   md    md   vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XMO   act9  md   vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
IA9   md    vss  pwl(0 0 {{ t_step }}n 0 {{ t_step + 1 }}n {{ o.full_scale }} {{ t_fall }}n {{ o.full_scale }} {{ t_fall + 1 }}n 0)

* idle rules at the centre
{%- for i in rules if i not in (1, 9) %}
VYP{{ i }}  yp{{ i }}  vss  {{ o.vcm }}
VYM{{ i }}  ym{{ i }}  vss  {{ o.vcm }}
IA{{ i }}   vdda  act{{ i }}  0
{%- endfor %}

* nine rules; the capacitors stand in for the output amplifier's input
{%- for i in rules %}
X{{ i }}    yp{{ i }} ym{{ i }} sp sm act{{ i }} rlo rhi vbp vdd vss passcell
{%- endfor %}
CAP   sp    vss  {{ amplifier_input }}
CAM   sm    vss  {{ amplifier_input }}

.control
tran 0.1n {{ t_end }}n 0 0.5n
let out = (v(sp) - v(sm)) / {{ 2 * o.alpha }}
let gate = v(x9.gate)
set wr_singlescale
set wr_vecnames
wrdata settle.txt out gate
let value = length(out)
echo "points = $&value"
.endc
.end
