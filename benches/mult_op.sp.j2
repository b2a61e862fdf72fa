* mult_op.sp    MULT operating point at the lowest tap
{% include "_mult_common.j2" %}

* threshold reference, a copy of ML at the same gate voltage
XREF  xr    yp   vss  vss  sky130_fd_pr__nfet_01v8 W={{ devices.ml.w }} L={{ devices.ml.l }} nf={{ devices.ml.nf }}
VXR   xr    vss  0.05

.control
alter vy = 0.4
{%- for point, act in (("cz", 0), ("fs", operating.vcfs)) %}

* activation at {{ point }}
alter vc = {{ act }}
op
let vt   = @m.xref.msky130_fd_pr__nfet_01v8[vth]
let vxp  = v(xdut.x1) * 1e3
let vxn  = v(xdut.x3) * 1e3
let mar1 = (v(yp) - vt - v(xdut.x1)) * 1e3
let mar2 = (v(sum) - vt - v(xdut.x2)) * 1e3
let mar3 = (v(sum) - vt - v(xdut.x3)) * 1e3
let mar4 = (v(yp) - vt - v(xdut.x4)) * 1e3
let cell = -i(vdd) * 1e6
let vtm  = vt * 1e3
echo "vt_ml_{{ point }}_mv = $&vtm"
echo "vxp_{{ point }}_mv = $&vxp"
echo "vxn_{{ point }}_mv = $&vxn"
echo "margin_ml1_{{ point }}_mv = $&mar1"
echo "margin_ml2_{{ point }}_mv = $&mar2"
echo "margin_ml3_{{ point }}_mv = $&mar3"
echo "margin_ml4_{{ point }}_mv = $&mar4"
echo "cell_{{ point }}_ua = $&cell"
let margins = vector(4)
let margins[0] = mar1
let margins[1] = mar2
let margins[2] = mar3
let margins[3] = mar4
let low = vecmin(margins)
set margin_{{ point }} = "$&low"
{%- endfor %}

let both = vector(2)
let both[0] = $margin_cz
let both[1] = $margin_fs
let margin = vecmin(both)
echo "margin_min_mv = $&margin"
.endc
.end
