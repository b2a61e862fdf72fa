* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference with context %}
{%- from "_rule_common.j2" import servo_bias, source, rule_instance with context %}
{%- set full = rule.operating.full_scale %}
{%- set low = start_level * full %}
{%- set high = end_level * full %}
{%- set wave = "pwl(0 %g %gn %g %gn %g)" % (low, t_step, low, t_step + 1, high) %}
* stand-ins: ideal supply, ibias and activation sources; both ends of each
* pass device are held by ideal sources, as the instrument that reads its
* conductance, 5 mV apart about the reference's vcm
{{ supplies() }}
{{ reference() }}
{{ servo_bias() }}
Vdda  vdda  0    {vdd}

EYP   ypc   vss  vcm  vss  1
VYP   yp    ypc  0.0025
VSP   sp    yp   -0.005
EYM   ymc   vss  vcm  vss  1
VYM   ym    ymc  -0.0025
VSM   sm    ym   0.005

* activation into the rule's c pin
{%- if ideal %}
IA1   vdda  c    {{ wave }}
{%- else %}
{{ source(1, "c", wave) }}
{%- endif %}
{{ rule_instance("XR1", "yp", "ym", "sp", "sm", "c") }}

.control
tran 0.1n {{ t_end }}n 0 0.2n
let gplus = i(vsp) / 0.005
let gate = v(c)
set wr_singlescale
set wr_vecnames
wrdata settle.txt gplus gate v(xr1.cg) v(xr1.rd) v(rlow) v(rhiw) v(xr1.f2) v(xr1.p1)
let value = length(gplus)
echo "points = $&value"
.endc
.end
