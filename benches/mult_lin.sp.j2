* mult_lin.sp    MULT output current against activation
{% include "_mult_common.j2" %}

* 50 mV internal difference about the middle of the window
.control
alter vdy = 0.05
dc vc 0 {{ operating.vcfs }} {{ operating.vcfs / 200 }}
meas dc io100 find vio#branch at = {{ operating.vcfs }}
meas dc io050 find vio#branch at = {{ operating.vcfs * 0.5 }}
meas dc io025 find vio#branch at = {{ operating.vcfs * 0.25 }}
meas dc io010 find vio#branch at = {{ operating.vcfs * 0.1 }}
let keff = io100 / (0.05 * {{ operating.vcfs }}) * 1e6
let iofs = io100 * 1e6
let w050 = io050 / (0.5 * io100)
let w025 = io025 / (0.25 * io100)
let w010 = io010 / (0.1 * io100)
echo "io_fs_ua = $&iofs"
echo "k_eff_uav2 = $&keff"
echo "weight_050 = $&w050"
echo "weight_025 = $&w025"
echo "weight_010 = $&w010"
.endc
.end
