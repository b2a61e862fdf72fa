* mult_step.sp    MULT output current after a full-scale activation step
{% include "_mult_common.j2" %}

* 50 mV internal difference, c steps from cz to full scale at 20 ns and back
* at 320 ns; settling is the last time the current leaves a 1% band
.control
alter vdy = 0.05
alter @vc[pulse] = [ 0 {{ operating.vcfs }} 20n 1n 1n 299n 1u ]
tran 0.1n 620n
meas tran io_on avg vio#branch from = 280n to = 319n
meas tran io_off avg vio#branch from = 580n to = 619n
let band  = 0.01 * abs(io_on - io_off)
let error_on  = abs(vio#branch - io_on)
let error_off = abs(vio#branch - io_off)
meas tran last_on when error_on = band cross = last from = 21n to = 319n
meas tran last_off when error_off = band cross = last from = 321n to = 619n
let rise_ns = (last_on - 21n) * 1e9
let fall_ns = (last_off - 321n) * 1e9
echo "settle_on_ns = $&rise_ns"
echo "settle_off_ns = $&fall_ns"
.endc
.end
