{#- ==========================================================================
    amp_setup.sp.j2    supplies and the closed loop of the amplifier
    ========================================================================== #}
{#- level is the external level of out that the input is set for #}
{%- macro input_level(cell, o, level) -%}
{%- if cell == "amp_planned" -%}
{ {{ o.beta }}*{{ level }} + {{ o.tap_offset }}*vdd }
{%- else -%}
{ {{ o.vcm }} + {{ o.beta }}*({{ level }} - 0.9) }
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
    volts across a long resistor, and a sample can settle there. #}
{%- macro circuit(cell, o, s, source, supply="vdd", choke=none, ideal=false) %}
XDUT{{ s }}  inp{{ s }} inn{{ s }} out{{ s }} ib{{ s }} {{ supply }} vss {{ cell }}
{%- if ideal %}
EFB{{ s }}   tap{{ s }} part{{ s }} out{{ s }} vss {{ o.beta }}
EVB{{ s }}   part{{ s }} vss vb{{ s }} vss {{ 1 - o.beta }}
{%- else %}
XFB{{ s }}   out{{ s }} tap{{ s }} vb{{ s }} vss {{ cell }}_feedback
{%- endif %}
XCL{{ s }}   out{{ s }} vss sky130_fd_pr__cap_mim_m3_1 W={{ o.load_side }} L={{ o.load_side }}
IB{{ s }}    {{ supply }} ib{{ s }} {{ o.bias_current }}
VREF{{ s }}  ref{{ s }} vss {{ reference(cell, o) }}
RVB{{ s }}   ref{{ s }} vb{{ s }} {{ o.vb_resistance }}
CVB{{ s }}   vb{{ s }} vss {{ o.vb_decoupling }}
{%- if choke %}
VLOOP{{ s }} tap{{ s }} choke{{ s }} dc 0 ac 0
LBRK{{ s }}  choke{{ s }} inn{{ s }} 1e9
CBRK{{ s }}  inn{{ s }} {{ choke }} 1
{%- else %}
VLOOP{{ s }} tap{{ s }} inn{{ s }} dc 0 ac 0
{%- endif %}
.nodeset v(out{{ s }})=0.9 v(xdut{{ s }}.o1)=0.7 v(xdut{{ s }}.oz)=0.9
+        v(tap{{ s }})={{ input_level(cell, o, 0.9) }} v(vb{{ s }})={{ reference(cell, o) }}
+        v(xdut{{ s }}.vbo)={vdd-1.0} v(xdut{{ s }}.da)=0.8
{%- if cell == "amp_planned" %}
+        v(xdut{{ s }}.fa)={vdd-0.4} v(xdut{{ s }}.fb)={vdd-0.4} v(xdut{{ s }}.tail)=0.5
+        v(xdut{{ s }}.vbf)={vdd-1.3} v(xdut{{ s }}.vcp)={vdd-1.4}
{%- endif %}
{%- if source %}
RN{{ s }}    {{ source }} inp{{ s }} {{ o.node_resistance }}
CN{{ s }}    inp{{ s }} vss {{ o.cells_capacitance }}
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
