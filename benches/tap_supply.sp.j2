* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
* stand-ins: ideal supplies, ibias, consequent and follower input sources,
* and ideal load currents at the follower's output. The reference and the
* tap have supplies of their own, and ibias comes from a third.
{{ supplies() }}
Vddr  vddr  0    {vdd}
Vddt  vddt  0    {vdd}
IBIAS vdd   ibias {{ operating.bias_current }}
XREF  ibias vbp vcm vp vb rlo rhi vddr vss reference
VY    y     vss  {vdd/2}
{{ tap("XT", "y", "yp", "ym", "", "vddt") }}

* one follower on the block's vbp, loaded by an ideal current
.param level = 0.3
VIN   in    vss  {level*vdd/1.8}
ILOAD out   vss  0
XF    in out out vbp vdd vss tapamp
.nodeset v(out)=0.3 v(xf.o1)=0.65 v(vbp)={vdd-1.25}

.control
op
let value = -i(vddt)*1e6
echo "supply_tap_ua = $&value"
let value = -i(vddr)*1e6
echo "supply_reference_ua = $&value"
{%- for tag, level in levels %}
{%- for kind, load in (("source", drive.source), ("sink", -drive.sink)) %}
alterparam level = {{ level }}
reset
alter @iload[dc] = {{ load }}
op
let value = (v(out) - v(in))*1e3
echo "drive_{{ kind }}_{{ tag }}_mv = $&value"
{%- endfor %}
{%- endfor %}
.endc
.end
