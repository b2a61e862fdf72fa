* pair_opcheck.sp    membership pair at balance against the sizer's prediction
Vdd   vdd   0    {vdd}
Vss   vss   0    0

* tail bias, a copy of the tail fed with 2 Iss
XBN   vbn   vbn  vss  vss  sky130_fd_pr__{{ devices.tail.type }}_01v8 W={{ devices.tail.w }} L={{ devices.tail.l }} nf={{ devices.tail.nf }}
IBN   vdd   vbn  {{ 2 * operating.iss }}

* centre of the set on the internal scale, and the input about it
VW    vw    vss  {{ "{" }}{{ operating.alpha }} * {{ operating.centre_level }} + {{ operating.offset }} * vdd{{ "}" }}
VIN   in    vw   0
VOUT  out   vss  {{ operating.out }}

XDUT  in vw out vbn vdd vss pair

.control
op
{%- for name, kind in check_devices %}
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[id]
echo "id_balance_{{ name | lower }} = $&value"
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[gm]
echo "gm_balance_{{ name | lower }} = $&value"
{%- endfor %}
let value = i(vout)
echo "current_balance_out = $&value"

* slope of eq. 9 at the centre, from 10 mV about it
alter vin = 0.005
op
let value = i(vout)
set rise = "$&value"
alter vin = -0.005
op
let value = i(vout)
set fall = "$&value"
let value = ($fall - $rise) / 0.01
echo "k_balance_slope = $&value"
.endc
.end
