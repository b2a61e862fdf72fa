* mult_opcheck.sp    MULT operating point against the sizer's prediction
{% include "_mult_common.j2" %}

.control

* active: taps in the middle of the window, c at full scale
alter vy = 0.9
alter vs = 0
alter vdy = 0
alter vc = {{ operating.vcfs }}
op
{%- for name, kind in check_devices %}
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[id]
echo "id_active_{{ name | lower }} = $&value"
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[gm]
echo "gm_active_{{ name | lower }} = $&value"
{%- endfor %}
let value = -i(vdd)
echo "current_active_cell = $&value"

* K from a 20 mV internal difference about the middle
alter vdy = 0.01
op
let value = vio#branch
set rise = "$&value"
alter vdy = -0.01
op
let value = vio#branch
set fall = "$&value"
let value = ($rise - $fall) / (0.02 * {{ operating.vcfs }})
echo "k_active_k = $&value"

* idle: c at cz, consequent 1.1 V and out 1.4 V
alter vdy = 0
alter vc = 0
alter vy = 1.1
alter vs = 0.3
op
let value = -i(vdd)
echo "current_idle_cell = $&value"
.endc
.end
