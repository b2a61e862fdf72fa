* {{ banner }}
{%- from "_tap_common.j2" import supplies, reference, tap with context %}
* stand-ins: ideal supply, ibias and consequent sources, and an ideal current
* pulse into one output of the tap for the charge of a pass device's turn-on.
* Every kick runs in a bench of its own, so that no other kick's disturbance
* of the shared vbp, vb and vp reaches its recovery.
{{ supplies() }}
* With the default reltol the operating point stops up to 0.3 mV off its
* equilibrium, and the transient drifts there within the first microsecond,
* which reads as a kick that has not recovered. The tolerances are tightened.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15
{{ reference() }}
VY    y     vss  {vdd/2}
{{ tap("XT", "y", "yp", "ym") }}
IK    0     {{ kick.side }} pulse(0 {{ kick.charge / width }} {{ start }} 0.1n 0.1n {{ width - 0.1e-9 }} 1)

.control
tran 0.05n {{ stop }}
meas tran base avg v({{ kick.side }}) from={{ start - 20e-9 }} to={{ start }}
let deviation = abs(v({{ kick.side }}) - base)
meas tran peak max deviation from={{ start }} to={{ stop }}
meas tran back when deviation={{ band }} fall=LAST
let value = peak*1e3
echo "kick_{{ kick.name }}_peak_mv = $&value"
let value = (back - {{ start }})*1e9
echo "kick_{{ kick.name }}_recovery_ns = $&value"
let value = deviation[length(deviation) - 1]*1e3
echo "kick_{{ kick.name }}_left_mv = $&value"
.endc
.end
