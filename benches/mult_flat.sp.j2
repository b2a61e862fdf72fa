* mult_flat.sp    MULT small-signal weight across the tap window
{% include "_mult_common.j2" %}

* weight dIo/d(Vy+ - Vy-) at Vy+ = Vy-, from a 4 mV difference, at every
* external level from 0.4 V to 1.4 V
.control
{%- for level, act in (("fs", operating.vcfs), ("half", operating.vcfs / 2)) %}

* activation {{ level }}
alter vc = {{ act }}
alter vdy = 0.002
dc vy 0.4 1.4 0.1
alter vdy = -0.002
dc vy 0.4 1.4 0.1
let weight = ({{ "dc%d" % (2 * loop.index - 1) }}.vio#branch - vio#branch) / 0.004
let dev  = vecmax(abs(weight / mean(weight) - 1)) * 100
let wlo  = weight[0] * 1e6
let whi  = weight[10] * 1e6
echo "flat_{{ level }}_pct = $&dev"
echo "weight_{{ level }}_lo_us = $&wlo"
echo "weight_{{ level }}_hi_us = $&whi"
{%- endfor %}
.endc
.end
