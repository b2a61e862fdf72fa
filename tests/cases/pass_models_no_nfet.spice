* matching constants with the nfet_01v8 line left out
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
