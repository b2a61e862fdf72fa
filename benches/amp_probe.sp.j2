{#- ==========================================================================
    amp_probe.sp.j2    loop gain by voltage and current injection
    ========================================================================== #}
{#- Two identical copies of the loop run in one AC analysis. In the first, the
    source vloop between the returning node (its positive side) and the forward
    node carries 1 V, which gives Tv = -v(return)/v(forward). In the second, a
    current source drives 1 A into the forward node, which gives
    Ti = i(into return)/i(into forward). The loop gain
    (Tv Ti - 1)/(Tv + Ti + 2) keeps the loading of both sides. #}
{%- macro loop_gain(vloop, ret, forward, iloop, start, stop) %}
alter @{{ vloop }}[acmag] = 1
ac dec 200 {{ start }} {{ stop }}
let tv = -v({{ ret }})/v({{ forward }})
let ti = -{{ iloop }}#branch/(1 + {{ iloop }}#branch)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac ugf when tl_db = 0 fall = 1
meas ac ugf_deg find tl_deg at = ugf
let ugf_mhz = ugf/1e6
let margin_deg = 180 + ugf_deg
let loop_db = tl_db[0]
echo "ugf_mhz = $&ugf_mhz"
echo "margin_deg = $&margin_deg"
echo "loop_db = $&loop_db"
{%- endmacro %}
