* amp_step.sp    closed-loop steps of the amplifier behind the summing node
{%- from "amp_setup.sp.j2" import circuit, input_level, supplies %}
{%- set o = operating %}
{{ supplies() }}

* copy s: out steps 0.9 V to 1.4 V at 20 ns and back at 620 ns, driven
* through the summing node's resistance and capacitance
VIN   in    vss  pwl(0 {{ input_level(cell, o, 0.9) }} 20n {{ input_level(cell, o, 0.9) }}
+                    20.1n {{ input_level(cell, o, 0.9 + o.step) }} 620n {{ input_level(cell, o, 0.9 + o.step) }}
+                    620.1n {{ input_level(cell, o, 0.9) }})
{{- circuit(cell, o, "s", "in") }}

* copy t: a 10 mV step of out, driven directly, for the small-signal time constant
VINT  inpt  vss  pwl(0 {{ input_level(cell, o, 0.9) }} 20n {{ input_level(cell, o, 0.9) }}
+                    20.1n {{ input_level(cell, o, 0.91) }})
{{- circuit(cell, o, "t", none) }}

.control
tran 0.1n 1220n
meas tran high avg v(outs) from = 560n to = 619n
meas tran low avg v(outs) from = 1160n to = 1219n
let band = 0.01 * abs(high - low)
let error_rise = abs(v(outs) - high)
let error_fall = abs(v(outs) - low)
meas tran last_rise when error_rise = band cross = last from = 20n to = 619n
meas tran last_fall when error_fall = band cross = last from = 620n to = 1219n
meas tran left_rise find error_rise at = 120n
meas tran left_fall find error_fall at = 720n
let settle_rise_ns = (last_rise - 20n) * 1e9
let settle_fall_ns = (last_fall - 620n) * 1e9
let left_rise_mv = left_rise * 1e3
let left_fall_mv = left_fall * 1e3
let step_v = high - low
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "left_rise_mv = $&left_rise_mv"
echo "left_fall_mv = $&left_fall_mv"
echo "step_v = $&step_v"

meas tran start find v(outt) at = 19n
meas tran final avg v(outt) from = 560n to = 619n
let rise = (v(outt) - start) / (final - start)
meas tran crossing when rise = 0.632 cross = 1 from = 20n
let tau_ns = (crossing - 20n) * 1e9
echo "tau_ns = $&tau_ns"
.endc
.end
