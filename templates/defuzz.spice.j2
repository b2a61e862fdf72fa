* {{ banner }}
{%- set rules = range(1, 10) %}

* ----------------------------------------------------------------------------
* DEFUZZ: nine rules on s+ and s-, their tap stages, the reference, the servo
* bias, the feedback tap stage and the readout with its 1 pF load
* ----------------------------------------------------------------------------

* c1 to c9 take the activation currents, 0 to {{ full_scale * 1e6 }} uA. Every level is a
* tap of the reference's one string; the readout holds y+ - y- of the
* feedback tap stage XTF, whose consequent is out, equal to s+ - s-, so that
* out is the weighted mean of y1 to y9.
.subckt defuzz {% for i in rules %}c{{ i }} {% endfor %}{% for i in rules %}y{{ i }} {% endfor %}out ibias vdd vss

XREF ibias vbp vcm vp vb rloref rhiref vdd vss reference
XSB  vbp vbn vbnc vfl rloref rhiref rlo rhi vdd vss servobias
{%- for i in rules %}
XT{{ i }}  y{{ i }} yp{{ i }} ym{{ i }} vb vp vbp vdd vss tap
XR{{ i }}  yp{{ i }} ym{{ i }} sp sm c{{ i }} rlo rhi vbp vbn vbnc vfl vdd vss rule
{%- endfor %}

* feedback copy of the tap stage, on the faster level amplifier, and readout
XTF  out fp fm vb vp vbp vdd vss tapf
XRO  sp sm fp fm out vbp ibias vdd vss readout
XCL  out vss sky130_fd_pr__cap_mim_m3_1 W={{ load_side }} L={{ load_side }}

.ends defuzz
