* readout_standin.spice    ideal stand-ins of the readout, the reference and
* the tap stage, for the readout_gain deck
* Written for tests/test_block.py, never signed off. The readout's out is
* 0.9 V + gain * (v(sp) - v(sm) - 0.2 mV) + gain * (v(fm) - v(fp)), with
* gain a parameter that the test sets in the deck. The reference holds vcm
* at 0.3 V and its other outputs on resistors, and the tap stage is a
* 100 kOhm load on y.
.subckt readout sp sm fp fm out vbp ibias vdd vss
Bo out vss V = 0.9 + gain * (v(sp) - v(sm) - 0.2m) + gain * (v(fm) - v(fp))
RI ibias vss 100k
RP vbp vss 1meg
.ends readout
.subckt reference ibias vbp vcm vp vb rlo rhi vdd vss
VCM vcm vss 0.3
RBP vbp vss 100k
RVP vp vss 100k
RVB vb vss 100k
RLO rlo vss 100k
RHI rhi vss 100k
RI ibias vss 100k
.ends reference
.subckt tap y yp ym vb vp vbp vdd vss
RY y vss 100k
RP yp vss 100k
RM ym vss 100k
.ends tap
