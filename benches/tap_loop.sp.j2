* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference with context %}
{%- from "amp_probe.sp.j2" import loop_gain %}
* stand-ins: ideal supply, ibias and consequent sources, and for the booster
* an ideal current for the replica that its cascode carries. Copy v takes the
* voltage injection and copy i the current; each has its own reference, so
* that no AC reaches the other copy through vbp.
{{ supplies() }}
{%- for s in ("v", "i") %}
{{ reference(s) }}
{%- if use == "follower" %}

* unity follower of the vcm tap, as vb, rlo and rhi follow their taps
XA{{ s }}    vcm{{ s }} inn{{ s }} out{{ s }} vbp{{ s }} vdd vss tapamp
XCL{{ s }}   out{{ s }} vss sky130_fd_pr__cap_mim_m3_1 W={{ load_side }} L={{ load_side }}
VLOOP{{ s }} out{{ s }} inn{{ s }} dc 0 ac 0
{%- elif use == "inverting" %}

* inverting stage of a tap with the consequent at VDD/2
VY{{ s }}    y{{ s }} vss {vdd/2}
{%- for index in range(operating.units | int) %}
XRIN{{ s }}{{ index }} {{ "y" ~ s if loop.first else "n" ~ s ~ index }} {{ "nm" ~ s if loop.last else "n" ~ s ~ (index + 1) }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
{%- endfor %}
XRFB{{ s }}  nm{{ s }} out{{ s }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
XCF{{ s }}   nm{{ s }} out{{ s }} sky130_fd_pr__cap_mim_m3_1 W={{ operating.cf_side }} L={{ operating.cf_side }}
XA{{ s }}    vp{{ s }} inn{{ s }} out{{ s }} vbp{{ s }} vdd vss tapamp
XCL{{ s }}   out{{ s }} vss sky130_fd_pr__cap_mim_m3_1 W={{ load_side }} L={{ load_side }}
VLOOP{{ s }} nm{{ s }} inn{{ s }} dc 0 ac 0
{%- else %}

* booster of a replica's cascode: out drives the cascode's gate, whose source
* returns to the inverting input
XA{{ s }}    rhi{{ s }} inn{{ s }} out{{ s }} vbp{{ s }} vdd vss tapamp
XMC{{ s }}   vdd out{{ s }} cs{{ s }} vss sky130_fd_pr__nfet_01v8 W={{ cascode.w }} L={{ cascode.l }} nf=1
IREP{{ s }}  cs{{ s }} vss {{ cascode.current }}
VLOOP{{ s }} cs{{ s }} inn{{ s }} dc 0 ac 0
{%- endif %}
.nodeset v(out{{ s }})={{ "1.0" if use == "booster" else "0.3" }} v(xa{{ s }}.o1)=0.65 v(xa{{ s }}.da)=0.6
{%- endfor %}
IINJ  0     inni dc 0 ac 1

.control
{{- loop_gain("vloopv", "cs" ~ "v" if use == "booster" else ("nmv" if use == "inverting" else "outv"), "innv", "vloopi", "1", "2g") }}
.endc
.end
