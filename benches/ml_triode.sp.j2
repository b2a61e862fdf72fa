* ml_triode.sp    bare ML device in triode across the tap window
Vdd   vdd   0    {vdd}
VG    g     0    0.9
VD    d     0    0.01
XML   d     g    0    0    sky130_fd_pr__nfet_01v8 W={{ devices.ml.w }} L={{ devices.ml.l }} nf={{ devices.ml.nf }}

* conductance g(V) at 10 mV, K = dg/dV; K = K0 / (1 + theta u)^2 fitted at the
* lowest and highest taps of the plan's starting window, u = V - Vt, with Vt
* extrapolated from the conductance at the lowest tap
.control
let vdd = @vdd[dc]
let lo  = {{ operating.alpha }} * 0.4 + {{ operating.tap_offset }} * vdd
let mid = {{ operating.alpha }} * 0.9 + {{ operating.tap_offset }} * vdd
let hi  = {{ operating.alpha }} * 1.4 + {{ operating.tap_offset }} * vdd
dc vg 0.3 1.7 0.005
let cond  = -i(vd) / 0.01
let slope = deriv(cond)
meas dc glo find cond at = $&lo
meas dc klo find slope at = $&lo
let vt = lo - glo / klo
meas dc kmid find slope at = $&mid
meas dc khi find slope at = $&hi
let ratio = sqrt(klo / khi)
let theta = (ratio - 1) / ((hi - vt) - ratio * (lo - vt))
let k0    = klo * (1 + theta * (lo - vt)) ^ 2
let out_vt    = vt * 1e3
let out_klo   = klo * 1e6
let out_kmid  = kmid * 1e6
let out_khi   = khi * 1e6
let out_k0    = k0 * 1e6
let out_umid  = (mid - vt) * 1e3
echo "vt_mv = $&out_vt"
echo "k_lo_uav2 = $&out_klo"
echo "k_mid_uav2 = $&out_kmid"
echo "k_hi_uav2 = $&out_khi"
echo "k0_uav2 = $&out_k0"
echo "theta_per_v = $&theta"
echo "overdrive_mid_mv = $&out_umid"
.endc
.end
