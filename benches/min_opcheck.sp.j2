* min_opcheck.sp    min cell operating point against the sizer's prediction
Vdd   vdd   0    {vdd}
Vss   vss   0    0

* input currents of the two memberships, and out held at its level
IA    vdd   ia   {{ operating.full_scale / 2 }}
IB    vdd   ib   {{ operating.full_scale }}
VOUT  out   vss  {{ operating.out }}

XDUT  ia ib out vdd vss min

.control

* ib above ia, so that every branch conducts
op
{%- for name, kind in check_devices %}
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[id]
echo "id_b_above_a_{{ name | lower }} = $&value"
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[gm]
echo "gm_b_above_a_{{ name | lower }} = $&value"
{%- endfor %}
let value = i(vout)
echo "current_b_above_a_out = $&value"

* the same two currents the other way round
alter ia = {{ operating.full_scale }}
alter ib = {{ operating.full_scale / 2 }}
op
let value = i(vout)
echo "current_a_above_b_out = $&value"
.endc
.end
