{#- ==========================================================================
    _tap_common.j2    supplies, reference and nodes of the tap benches
    ========================================================================== #}
{#- Stand-ins: ideal sources for the supply, the ibias pin and the
    consequent pins only. The reference's levels are proportional to VDD,
    so ideal levels are written as a fraction of v(vdd). #}
{%- macro supplies() %}
.option itl1=400
Vdd   vdd   0    {vdd}
Vss   vss   0    0
{%- endmacro %}

{%- macro reference(s="", supply="vdd") %}
IBIAS{{ s }} {{ supply }} ibias{{ s }} {{ operating.bias_current }}
XREF{{ s }}  ibias{{ s }} vbp{{ s }} vcm{{ s }} vp{{ s }} vb{{ s }} rlo{{ s }} rhi{{ s }} {{ supply }} vss reference
.nodeset v(vbp{{ s }})={vdd-1.25} v(vb{{ s }})={ {{ fractions.vb }}*vdd } v(rlo{{ s }})={ {{ fractions.rlo }}*vdd }
+        v(rhi{{ s }})={ {{ fractions.rhi }}*vdd } v(vcm{{ s }})={ {{ fractions.vcm }}*vdd }
+        v(vp{{ s }})={ {{ fractions.vp }}*vdd } v(ibias{{ s }})=0.6
{%- for name in ("vb", "rlo", "rhi") %}
+        v(xref{{ s }}.t{{ name }})={ {{ fractions[name] }}*vdd }
{{- amplifier("xref" ~ s ~ ".xf" ~ name) }}
{%- endfor %}
{%- endmacro %}

{#- Newton starts from these, since a step far off can overflow the voltage
    coefficient of the xhigh-poly model #}
{%- macro amplifier(path) %}
+        v({{ path }}.o1)=0.65 v({{ path }}.da)=0.6 v({{ path }}.oz)=0.3 v({{ path }}.src)={vdd-0.5}
{%- endmacro %}

{%- macro tap(name, y, yp, ym, s="", supply="vdd", level="vdd/2") %}
{%- set path = name | lower %}
{%- set units = operating.units | int %}
{{ name }} {{ y }} {{ yp }} {{ ym }} vb{{ s }} vp{{ s }} vbp{{ s }} {{ supply }} vss tap
.nodeset v({{ yp }})={ {{ fractions.vcm }}*vdd } v({{ ym }})={ {{ fractions.vcm }}*vdd }
+        v({{ name | lower }}.tp)={ {{ fractions.vcm }}*vdd } v({{ name | lower }}.nm)={ {{ fractions.vp }}*vdd }
{%- for index in range(1, units - 1) %}
+        v({{ path }}.ra{{ index }})={ {{ level }} - ({{ level }} - {{ fractions.vcm }}*vdd)*{{ index / (units - 1) }} }
{%- endfor %}
{%- for index in range(1, units) %}
+        v({{ path }}.rin{{ index }})={ {{ level }} - ({{ level }} - {{ fractions.vp }}*vdd)*{{ index / units }} }
{%- endfor %}
{{- amplifier(name | lower ~ ".xap") }}
{{- amplifier(name | lower ~ ".xam") }}
{%- endmacro %}

{#- ideal outputs of a tap at consequent y, as ngspice vector expressions #}
{%- macro ideal_plus(y) -%}
({{ operating.alpha }}*{{ y }} + {{ 1 - operating.alpha }}*{{ fractions.vb }}*v(vdd))
{%- endmacro %}
{%- macro ideal_minus(y) -%}
({{ 1 + operating.alpha }}*{{ fractions.vp }}*v(vdd) - {{ operating.alpha }}*{{ y }})
{%- endmacro %}
