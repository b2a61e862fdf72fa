* mult_idle.sp    MULT idle current at the taps of the point (0.5, 0.5)
{% include "_mult_common.j2" %}

* out at 1.4 V; the idle cells of that point hold consequents of 0.4 V to 1.1 V
.control
alter vc = 0
{%- for y in (0.4, 0.7, 0.9, 1.1) %}

alter vy = {{ y }}
alter vs = {{ "%.1f" % (1.4 - y) }}
op
let cell = -i(vdd) * 1e6
echo "idle_y{{ "%02d" % (y * 10 + 0.5) | int }}_ua = $&cell"
set idle{{ loop.index }} = "$&cell"
{%- endfor %}

let each = vector(4)
let each[0] = $idle1
let each[1] = $idle2
let each[2] = $idle3
let each[3] = $idle4
let worst = vecmax(each)
echo "idle_ua = $&worst"
.endc
.end
