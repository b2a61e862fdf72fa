* czgen_opcheck.sp    CZGEN operating point against the sizer's prediction
{%- set supply = supply | default("{vdd}") %}
{%- set o = operating %}

* supplies; ibias is drawn from vdd, so I(Vdd) is the supply figure
Vdd   vdd   0    {{ supply }}
Vss   vss   0    0
IBI   vdd   ibias {{ o.ibias }}

* NMOS diode of the output amplifier, a stand-in
XSA   ib    ib   vss  vss  sky130_fd_pr__nfet_01v8 W={{ o.standin_w }} L={{ o.standin_l }} nf={{ o.standin_nf | int }}

* test current drawn from cz
IZ    cz    vss  0

XDUT  ibias vbp vcp ib cz vdd vss czgen

.control
op
{%- for name, kind in check_devices %}
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[id]
echo "id_bias_{{ name | lower }} = $&value"
let value = @m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[gm]
echo "gm_bias_{{ name | lower }} = $&value"
let value = (abs(@m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[vds]) - abs(@m.xdut.x{{ name | lower }}.msky130_fd_pr__{{ kind }}_01v8[vdsat])) * 1e3
echo "headroom_{{ name | lower }}_mv = $&value"
{%- endfor %}
let value = -i(vdd)
echo "current_bias_supply = $&value"
let value = -i(vdd) * 1e6
echo "supply_ua = $&value"
let value = v(cz) * 1e3
echo "cz_mv = $&value"
let value = v(cz)
set zero = "$&value"
let value = v(vbp)
echo "vbp_v = $&value"
let value = v(vcp)
echo "vcp_v = $&value"
let value = v(ib)
echo "ib_v = $&value"

* output resistance of cz from a 100 nA step of the load current
alter iz = 100n
op
let value = ($zero - v(cz)) / 100e-9 / 1e3
echo "cz_rout_kohm = $&value"
.endc
.end
