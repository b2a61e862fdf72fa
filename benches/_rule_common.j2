{#- ==========================================================================
    _rule_common.j2    bias, activation source and rules of the rule benches
    ========================================================================== #}
{#- Rendered with the tap sizing as operating and devices, and the rule's as
    rule. Stand-ins: ideal supply, ibias, consequent and activation sources. #}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

{#- the rules draw from vddc, so that I(Vddc) is their supply #}
{#- Operating points step the sources rather than gmin, since a gmin step
    overflows the voltage coefficient of the xhigh-poly resistors in the level
    amplifiers on some mismatch draws. #}
{%- macro servo_bias() %}
.option gminsteps=0
Vddc  vddc  0    {vdd}
XSB   vbp   vbn  vbnc vfl rlo rhi rlow rhiw vdd vss servobias
.nodeset v(vbn)=0.75 v(vbnc)=1.0 v(vfl)={vdd-0.45} v(xsb.fn)=0.45 v(rlow)={ {{ fractions.rlo }}*vdd }
+        v(rhiw)={ {{ fractions.rhi }}*vdd } v(xsb.vglo)=1.0 v(xsb.vghi)=1.05 v(xsb.lxlo)=0.7 v(xsb.lxhi)=0.65
{%- for side in ("lo", "hi") %}
+        v(xsb.xa{{ side }}.o1)=0.6 v(xsb.xa{{ side }}.da)=0.6 v(xsb.xa{{ side }}.oz)=0.8
+        v(xsb.xa{{ side }}.src)={vdd-0.5}
{%- endfor %}
{%- endmacro %}

{#- the min cell's output device at the rule's full scale, its diode fed by
    the ideal activation pin source, from its own supply vdda #}
{%- macro source(index, pin, waveform) %}
{{ mos("MD" ~ index, rule.devices.source, "md" ~ index, "md" ~ index, "vdda", "vdda") }}
{{ mos("MO" ~ index, rule.devices.source, pin, "md" ~ index, "vdda", "vdda") }}
IA{{ index }} md{{ index }} vss {{ waveform }}
{%- endmacro %}

{%- macro rule_instance(name, yp, ym, sp, sm, c) %}
{{ name }} {{ yp }} {{ ym }} {{ sp }} {{ sm }} {{ c }} rlow rhiw vbp vbn vbnc vfl vddc vss rule
.nodeset v({{ c }})=0.8 v({{ name | lower }}.rd)={ {{ fractions.rhi }}*vdd } v({{ name | lower }}.cg)=0.8
+        v({{ name | lower }}.tail)={vdd-0.6} v({{ name | lower }}.p1)={vdd-0.8}
+        v({{ name | lower }}.f1)=0.3 v({{ name | lower }}.f2)=0.3
{%- endmacro %}
