{#- ==========================================================================
    amp_setup.sp.j2    supplies and the closed loop of the amplifier
    ========================================================================== #}
{#- level is the external level of out (of the consequent for the inverting
    stage) that the input is set for; the pass form's bench drives s+ and
    takes s- as its mirror about Vcm #}
{%- macro input_level(cell, o, level) -%}
{%- if cell == "amp_planned" -%}
{ {{ o.beta }}*{{ level }} + {{ o.tap_offset }}*vdd }
{%- elif cell == "amp_pass" -%}
{ {{ o.vcm }} + {{ o.beta / 2 }}*({{ level }} - 0.9) }
{%- else -%}
{ {{ o.vcm }} + {{ o.swing }}*({{ level }} - 0.9) }
{%- endif -%}
{%- endmacro %}

{%- macro tap_level(cell, o) -%}
{%- if cell == "amp_planned" -%}
{ {{ o.beta }}*0.9 + {{ o.tap_offset }}*vdd }
{%- else -%}
{{ o.vcm }}
{%- endif -%}
{%- endmacro %}

{%- macro reference(cell, o) -%}
{%- if cell == "amp_planned" -%}
{ {{ o.vb_ratio }}*vdd }
{%- else -%}
{{ o.vr }}
{%- endif -%}
{%- endmacro %}

{#- One amplifier with its feedback network, load and reference node. The
    reference is an ideal source behind the resistance and decoupling of the
    targets, standing in for the VB generator of the block. VLOOP joins the
    tap to the inverting input and carries the loop-gain injection, and the
    node set starts Newton near the operating point. With a choke the loop
    stays closed at DC and opens for AC, and the inverting input takes its AC
    from the named node. The ideal divider serves the mismatch samples,
    because the xhigh-poly model falls to zero resistance some hundreds of
    volts across a long resistor, and a sample can settle there.

    The difference amplifiers take Vcm from an ideal source, which stands in
    for the common level of the pass network. In the pass form s- is an
    ideal mirror of s+ about Vcm behind its own copy of the summing node.
    The inverting stage takes y+ through the Thevenin resistance of its
    divider tap, feeds back out itself, and drives one full rule, which is
    stood in for by an ideal resistor to Vcm and an ideal capacitor. #}
{%- macro circuit(cell, o, s, source, supply="vdd", choke=none, ideal=false) %}
{%- if cell == "amp_planned" %}
XDUT{{ s }}  inp{{ s }} inn{{ s }} out{{ s }} ib{{ s }} {{ supply }} vss {{ cell }}
{%- elif cell == "amp_pass" %}
XDUT{{ s }}  inp{{ s }} inm{{ s }} ref{{ s }} inn{{ s }} out{{ s }} ib{{ s }} {{ supply }} vss {{ cell }}
VCM{{ s }}   ref{{ s }} vss {{ o.vcm }}
{%- else %}
XDUT{{ s }}  ref{{ s }} inm{{ s }} ref{{ s }} inn{{ s }} out{{ s }} ib{{ s }} {{ supply }} vss {{ cell }}
VCM{{ s }}   ref{{ s }} vss {{ o.vcm }}
RRULE{{ s }} out{{ s }} ref{{ s }} {{ o.load_resistance }}
CRULE{{ s }} out{{ s }} vss {{ o.load_capacitance }}
{%- endif %}
{%- if cell == "amp_invert" %}
{%- set tap = "out" ~ s %}
{%- else %}
{%- set tap = "tap" ~ s %}
{%- if ideal %}
EFB{{ s }}   tap{{ s }} part{{ s }} out{{ s }} vss {{ o.beta }}
EVB{{ s }}   part{{ s }} vss vb{{ s }} vss {{ 1 - o.beta }}
{%- else %}
XFB{{ s }}   out{{ s }} tap{{ s }} vb{{ s }} vss {{ cell }}_feedback
{%- endif %}
XCL{{ s }}   out{{ s }} vss sky130_fd_pr__cap_mim_m3_1 W={{ o.load_side }} L={{ o.load_side }}
VREF{{ s }}  vbsrc{{ s }} vss {{ reference(cell, o) }}
RVB{{ s }}   vbsrc{{ s }} vb{{ s }} {{ o.vb_resistance }}
CVB{{ s }}   vb{{ s }} vss {{ o.vb_decoupling }}
{%- endif %}
IB{{ s }}    {{ supply }} ib{{ s }} {{ o.bias_current }}
{%- if choke %}
VLOOP{{ s }} {{ tap }} choke{{ s }} dc 0 ac 0
LBRK{{ s }}  choke{{ s }} inn{{ s }} 1e9
CBRK{{ s }}  inn{{ s }} {{ choke }} 1
{%- else %}
VLOOP{{ s }} {{ tap }} inn{{ s }} dc 0 ac 0
{%- endif %}
.nodeset v(out{{ s }})={{ o.vcm if cell == "amp_invert" else 0.9 }} v(xdut{{ s }}.o1)=0.7
+        v(xdut{{ s }}.oz)={{ o.vcm if cell == "amp_invert" else 0.9 }}
+        v(inn{{ s }})={{ tap_level(cell, o) }} v(xdut{{ s }}.vbo)={vdd-1.0} v(xdut{{ s }}.da)=0.8
{%- if cell == "amp_planned" %}
+        v(tap{{ s }})={{ tap_level(cell, o) }} v(vb{{ s }})={{ reference(cell, o) }}
+        v(xdut{{ s }}.fa)={vdd-0.4} v(xdut{{ s }}.fb)={vdd-0.4} v(xdut{{ s }}.tail)=0.5
+        v(xdut{{ s }}.vbf)={vdd-1.3} v(xdut{{ s }}.vcp)={vdd-1.4}
{%- elif cell == "amp_pass" %}
+        v(tap{{ s }})={{ tap_level(cell, o) }} v(vb{{ s }})={{ reference(cell, o) }}
+        v(xdut{{ s }}.srca)={vdd-0.25} v(xdut{{ s }}.srcb)={vdd-0.25}
{%- else %}
+        v(xdut{{ s }}.srca)={vdd-0.25} v(xdut{{ s }}.srcb)={vdd-0.25}
{%- endif %}
{%- set positive = "inm" ~ s if cell == "amp_invert" else "inp" ~ s %}
{%- if source %}
RN{{ s }}    {{ source }} {{ positive }} {{ o.node_resistance }}
CN{{ s }}    {{ positive }} vss {{ o.cells_capacitance }}
{%- elif cell == "amp_invert" %}
VDRV{{ s }}  inp{{ s }} inm{{ s }} 0
{%- endif %}
{%- if cell == "amp_pass" %}
{%- if source %}
EINM{{ s }}  srcm{{ s }} ref{{ s }} {{ source }} ref{{ s }} -1
RNM{{ s }}   srcm{{ s }} inm{{ s }} {{ o.node_resistance }}
CNM{{ s }}   inm{{ s }} vss {{ o.cells_capacitance }}
{%- else %}
EINM{{ s }}  inm{{ s }} ref{{ s }} inp{{ s }} ref{{ s }} -1
{%- endif %}
{%- endif %}
{%- endmacro %}

{#- Newton and gmin stepping can take the divider's nodes far enough to
    overflow the voltage coefficient of the xhigh-poly model, so Newton gets
    the iterations to converge from the node set without gmin stepping. #}
{%- macro supplies() %}
.option itl1=400
Vdd   vdd   0    {vdd}
Vss   vss   0    0
{%- endmacro %}
