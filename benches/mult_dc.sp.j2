* mult_dc.sp    MULT balance current with Vy+ = Vsum across the window
{% include "_mult_common.j2" %}

.control
{%- for point, act in (("cz", 0), ("fs", operating.vcfs)) %}

* activation at {{ point }}
alter vc = {{ act }}
dc vy 0.4 1.4 0.02
let worst = vecmax(abs(vio#branch)) * 1e9
meas dc io_mid_{{ point }} find vio#branch at = 0.9
let middle = abs(io_mid_{{ point }}) * 1e9
echo "balance_{{ point }}_na = $&worst"
echo "balance_{{ point }}_mid_na = $&middle"
{%- endfor %}
.endc
.end
