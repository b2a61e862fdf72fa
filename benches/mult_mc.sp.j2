* mult_mc.sp    MULT injection and weight of one mismatch sample
{% include "_mult_common.j2" %}
{%- set d = devices %}
{%- set ninth = "%.6g" % (operating.vcfs / 9) %}
{%- set consequents = (-0.5, -0.2, 0.0, -0.2, 0.0, 0.2, 0.0, 0.2, 0.5) %}
{%- set taps = (("low", 0.4), ("mid", 0.9), ("high", 1.4)) %}
{%- set states = (("cz", 0), ("ninth", ninth), ("fs", operating.vcfs)) %}
{%- macro pair(name, dev, drain, gate, source) %}
XP{{ name }}A {{ drain }} {{ gate }} {{ source }} {{ source }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
XP{{ name }}B {{ drain }}b {{ gate }} {{ source }} {{ source }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

{%- if network | default(false) %}

* ----------------------------------------------------------------------------
* Nine cells on one floating node
* ----------------------------------------------------------------------------

* The output amplifier and its feedback divider are ideal here: out is taken
* from the node by the divider relation, out - 0.9 = (v(sumn) - v(ref)) / alpha.
VCN   cn    cz   {{ ninth }}
BREF  ref   vss  V = {{ operating.alpha }}*0.9 + {{ '{' }}{{ operating.tap_offset }}*vdd{{ '}' }}
{%- for y in consequents %}
VEN{{ loop.index }}  en{{ loop.index }}   vss  0.9
BYN{{ loop.index }}  yn{{ loop.index }}   vss  V = {{ operating.alpha }}*v(en{{ loop.index }}) + {{ '{' }}{{ operating.tap_offset }}*vdd{{ '}' }}
XN{{ loop.index }}   cn    cz   yn{{ loop.index }}  sumn  vbp  vcp  vdd  vss  mult
{%- endfor %}
* sum floats, so the operating point starts it near the middle tap
.nodeset v(sumn) = {{ "%.4g" % (operating.alpha * 0.9 + operating.tap_offset * 1.8) }}

.control

* offset state
op
let out = (v(sumn) - v(ref)) / {{ operating.alpha }} * 1e3
echo "offset_out_mv = $&out"

* equal activations with the consequents of the chip test
{%- for y in consequents %}
alter ven{{ loop.index }} = {{ 0.9 + y }}
{%- endfor %}
op
let out = (v(sumn) - v(ref)) / {{ operating.alpha }} * 1e3
echo "spread_out_mv = $&out"
.endc
{%- else %}

* ----------------------------------------------------------------------------
* Bare pairs of the sized groups
* ----------------------------------------------------------------------------

VPN   pn    vss  0.9
VPND  pnd   vss  0.1
VPNB  pndb  vss  0.1
VPP   pp    vss  0.9
VPPD  ppd   vss  {vdd - 0.1}
VPPB  ppdb  vss  {vdd - 0.1}
{{- pair("ML", d.ml, "pnd", "pn", "vss") }}
{{- pair("MS", d.ms, "pnd", "pn", "vss") }}
{{- pair("LOAD", d.ota_load, "pnd", "pn", "vss") }}
{{- pair("IN", d.ota_in, "ppd", "pp", "vdd") }}
{{- pair("MIR", d.mirror, "ppd", "pp", "vdd") }}
{{- pair("CAS", d.cascode, "ppd", "pp", "vdd") }}

.control

* bare pairs
op
{%- for name, kind in (("ml", "n"), ("ms", "n"), ("load", "n"), ("in", "p"), ("mir", "p"), ("cas", "p")) %}
let dvt = (@m.xp{{ name }}a.msky130_fd_pr__{{ kind }}fet_01v8[vth] - @m.xp{{ name }}b.msky130_fd_pr__{{ kind }}fet_01v8[vth]) * 1e3
echo "dvt_{{ name }}_mv = $&dvt"
{%- endfor %}

{%- for tap, level in taps %}

* one cell, Vy+ = Vy- at the {{ tap }} tap
alter vy = {{ level }}
{%- for state, act in states %}
alter vc = {{ act }}
alter vdy = 0
op
let io = i(vio) * 1e9
echo "io_{{ state }}_{{ tap }}_na = $&io"
{%- if state != "cz" %}
alter vdy = 0.05
op
let io = i(vio) * 1e9
echo "io_{{ state }}_{{ tap }}_dy_na = $&io"
{%- endif %}
{%- endfor %}
{%- endfor %}
.endc
{%- endif %}
.end
