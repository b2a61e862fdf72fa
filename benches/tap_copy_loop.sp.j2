* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, amplifier, ideal_plus, ideal_minus with context %}
{%- from "amp_probe.sp.j2" import loop_gain %}
{%- set units = operating.units | int %}
{%- set plus = ideal_plus(level) | replace("v(vdd)", "vdd") %}
{%- set minus = ideal_minus(level) | replace("v(vdd)", "vdd") %}
* stand-ins: ideal supply and ibias, and ideal sources on s+ and s- that set
* out at {{ level }} V through the readout's loop. Everything else is the
* block's own: the reference, the readout with its 1 pF load, and the copy of
* the tap stage in the readout's loop on its own level amplifiers, written
* out here so that one of its loops can be broken. Copy v takes the voltage
* injection and copy i the current, each on its own reference.
{{ supplies() }}
{%- for s in ("v", "i") %}
{{ reference(s) }}
VSP{{ s }}   sp{{ s }} vss {{ "{" }}{{ plus }}{{ "}" }}
VSM{{ s }}   sm{{ s }} vss {{ "{" }}{{ minus }}{{ "}" }}
XRO{{ s }}   sp{{ s }} sm{{ s }} fp{{ s }} fm{{ s }} out{{ s }} vbp{{ s }} ibias{{ s }} vdd vss readout
XCL{{ s }}   out{{ s }} vss sky130_fd_pr__cap_mim_m3_1 W={{ readout.operating.load_side }} L={{ readout.operating.load_side }}

* follower of y+, its divider from out to vb
{%- for index in range(units - 1) %}
XRA{{ s }}{{ index }} {{ "out" ~ s if loop.first else "a" ~ s ~ index }} {{ "tp" ~ s if loop.last else "a" ~ s ~ (index + 1) }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
{%- endfor %}
XRB{{ s }}   tp{{ s }} vb{{ s }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
{%- if use == "follower" %}
XAP{{ s }}   tp{{ s }} fp{{ s }} ap{{ s }} vbp{{ s }} vdd vss tapampf
VLOOP{{ s }} ap{{ s }} fp{{ s }} dc 0 ac 0
{%- else %}
XAP{{ s }}   tp{{ s }} fp{{ s }} fp{{ s }} vbp{{ s }} vdd vss tapampf
{%- endif %}

* inverting stage of y-
{%- for index in range(units) %}
XRIN{{ s }}{{ index }} {{ "out" ~ s if loop.first else "n" ~ s ~ index }} {{ "nm" ~ s if loop.last else "n" ~ s ~ (index + 1) }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
{%- endfor %}
XRFB{{ s }}  nm{{ s }} fm{{ s }} vss sky130_fd_pr__res_xhigh_po W={{ operating.tap_w }} L={{ operating.unit_l }}
XCF{{ s }}   nm{{ s }} fm{{ s }} sky130_fd_pr__cap_mim_m3_1 W={{ operating.cf_side }} L={{ operating.cf_side }}
{%- if use == "inverting" %}
XAM{{ s }}   vp{{ s }} inn{{ s }} fm{{ s }} vbp{{ s }} vdd vss tapampfm
VLOOP{{ s }} nm{{ s }} inn{{ s }} dc 0 ac 0
{%- else %}
XAM{{ s }}   vp{{ s }} nm{{ s }} fm{{ s }} vbp{{ s }} vdd vss tapampfm
{%- endif %}
.nodeset v(out{{ s }})={{ level }} v(tp{{ s }})={ {{ plus }} } v(nm{{ s }})={ {{ fractions.vp }}*vdd }
+        v(fp{{ s }})={ {{ plus }} } v(fm{{ s }})={ {{ minus }} }
{%- for index in range(1, units - 1) %}
+        v(a{{ s }}{{ index }})={ {{ level }} - ({{ level }} - {{ plus }})*{{ index / (units - 1) }} }
{%- endfor %}
{%- for index in range(1, units) %}
+        v(n{{ s }}{{ index }})={ {{ level }} - ({{ level }} - {{ fractions.vp }}*vdd)*{{ index / units }} }
{%- endfor %}
+        v(xro{{ s }}.o1)=0.72 v(xro{{ s }}.da)=0.73 v(xro{{ s }}.oz)={{ level }} v(xro{{ s }}.pd)={vdd-1.07}
+        v(xro{{ s }}.srca)={vdd-0.44} v(xro{{ s }}.srcb)={vdd-0.44}
{{- amplifier("xap" ~ s) }}
{{- amplifier("xam" ~ s) }}
{%- endfor %}
IINJ  0     {{ "fpi" if use == "follower" else "inni" }} dc 0 ac 1

.control
{{- loop_gain("vloopv", "apv" if use == "follower" else "nmv", "fpv" if use == "follower" else "innv", "vloopi", "1", "2g") }}
.endc
.end
