* {{ banner }}
{%- set o = operating %}
{%- set d = devices %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

* supplies; the bias leg has its own supply
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias leg standing in for the block's bias cell
XB    vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ d.servo_tail.w }} L={{ d.servo_tail.l }} nf={{ d.servo_tail.nf }}
IB    vbp   vss  {{ o.tail_current }}

* replica references, activation current and taps at the centre
VRL   rlo   vss  {{ o.rlo }}
VRH   rhi   vss  {{ o.rhi }}
Vact  vdda  0    {vdd}
IA    vdda  act  {{ activation * o.full_scale }}
VYP   yp    vss  {{ o.vcm }}
VSP   sp    vss  {{ o.vcm }}
VYM   ym    vss  {{ o.vcm }}
VSM   sm    vss  {{ o.vcm }}

* one rule drawn out flat with the loop broken at the replica's gate. The
* inductor closes the loop for the operating point only; the dummy replica
* RD keeps the replica's gate load on the servo's output and carries the same
* current from rhi.
{{ mos("PP", d.pass, "yp",  "gate",  "sp",  "vss") }}
{{ mos("PM", d.pass, "ym",  "gate",  "sm",  "vss") }}
{{ mos("R",  d.pass, "act", "rgate", "rlo", "vss") }}
{{ mos("RD", d.pass, "rhi", "gate",  "rlo", "vss") }}
{{ mos("T",  d.servo_tail,   "tail", "vbp", "vdd",  "vdd") }}
{{ mos("I1", d.servo_in,     "d1",   "rhi", "tail", "tail") }}
{{ mos("I2", d.servo_in,     "d2",   "act", "tail", "tail") }}
{{ mos("L1", d.servo_load,   "d1",   "d1",  "vss",  "vss") }}
{{ mos("L2", d.servo_load,   "d2",   "d1",  "vss",  "vss") }}
{{ mos("G",  d.servo_gain,   "gate", "d2",  "vss",  "vss") }}
{{ mos("S",  d.servo_source, "gate", "vbp", "vdd",  "vdd") }}
XC    gate  d2   sky130_fd_pr__cap_mim_m3_1 W={{ o.capacitor }} L={{ o.capacitor }}
LB    gate  rgate 1e9
CB    rgate inject 1
VIN   inject 0   dc 0 ac 1
.nodeset v(gate)=1.0 v(act)={{ o.rhi }}

.control
op
let value = (v(act) - {{ o.rhi }}) * 1e3
echo "servo_error_mv = $&value"
ac dec 40 {{ low }} 10g
let loop = -v(gate) / v(rgate)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac unity_hz when loopdb = 0
meas ac phase_deg find loopphase at = unity_hz
meas ac low_db find loopdb at = {{ low }}
let value = unity_hz / 1e6
echo "unity_mhz = $&value"
let value = 180 + phase_deg
echo "margin_deg = $&value"
echo "gain_low_db = $&low_db"
.endc
.end
