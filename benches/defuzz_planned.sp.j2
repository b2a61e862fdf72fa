* defuzz_planned.sp    nine MULT cells on the floating node sum
{%- set d = devices %}
{%- set op = operating %}
Vdd   vdd   0    {vdd}
Vddb  vddb  0    {vdd}
Vss   vss   0    0

* bias legs standing in for CZGEN
XBP   vbp   vbp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ d.ota_tail.w }} L={{ d.ota_tail.l }} nf={{ d.ota_tail.nf }}
IBP   vbp   vss  {{ op.ota_tail_a }}
XBC   vcp   vcp  vddb vddb sky130_fd_pr__pfet_01v8 W={{ op.cascode_leg_w }} L={{ op.cascode_leg_l }} nf=1
IBC   vcp   vss  {{ op.cascode_bias_a }}
VCZ   cz    vss  {{ op.vx0 }}

* consequents, their taps v' = {{ op.alpha }} v + {{ op.tap_offset }} vdd, and activations
{%- for rule in range(1, 10) %}
VY{{ rule }}   y{{ rule }}    vss  {{ "%.3f" % consequents[rule - 1] }}
BT{{ rule }}   t{{ rule }}    vss  V = {{ op.alpha }}*v(y{{ rule }}) + {{ '{' }}{{ op.tap_offset }}*vdd{{ '}' }}
VC{{ rule }}   c{{ rule }}    cz   0
X{{ rule }}    c{{ rule }} cz t{{ rule }} sum vbp vcp vdd vss mult
{%- endfor %}

* the amplifier input and its wiring, counted by the sizer
CIN   sum   vss  {{ "%.4g" % input_capacitance }}

.nodeset v(sum) = {{ "%.4f" % start }}

.control
{%- if mode == "dc" %}
{%- for point in points %}
* x1 = {{ point.x1 }}, x2 = {{ point.x2 }}
{%- for rule in range(1, 10) %}
alter vc{{ rule }} = {{ "%.6g" % (point.activations[rule - 1] * op.vcfs) }}
{%- endfor %}
op
let out = (v(sum) - {{ op.tap_offset }} * v(vdd)) / {{ op.alpha }}
let error = (out - {{ "%.6f" % (0.9 + point.ideal) }}) * 1e3
let supply = -i(vdd) * 1e6
echo "error_{{ point.name }}_mv = $&error"
echo "supply_{{ point.name }}_ua = $&supply"
{%- endfor %}
{%- else %}
* c1 at full scale; c9 steps from cz to full scale at 50 ns and back at 1050 ns
alter vc1 = {{ op.vcfs }}
alter @vc9[pulse] = [ 0 {{ op.vcfs }} 50n 1n 1n 999n 4u ]
tran 0.5n 2050n
meas tran high avg v(sum) from = 950n to = 1049n
meas tran low avg v(sum) from = 1950n to = 2049n
let band = 0.01 * abs(high - low)
let error_on = abs(v(sum) - high)
let error_off = abs(v(sum) - low)
meas tran last_on when error_on = band cross = last from = 51n to = 1049n
meas tran last_off when error_off = band cross = last from = 1051n to = 2049n
let rise = (last_on - 51n) * 1e9
let fall = (last_off - 1051n) * 1e9
echo "settle_on_ns = $&rise"
echo "settle_off_ns = $&fall"

* small-signal pole of sum with c1 alone at full scale
alter vc9 = 0
alter @vy1[acmag] = 1
ac dec 40 1e4 1e10
let gain = vm(sum) / vm(t1)
meas ac dc_gain find gain at = 1e4
let corner = dc_gain / sqrt(2)
meas ac pole when gain = corner fall = 1
let pole_mhz = pole / 1e6
echo "pole_mhz = $&pole_mhz"
{%- endif %}
.endc
.end
