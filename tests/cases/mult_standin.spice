* mult_standin.spice    behavioural stand-in for the MULT bench tests
* Placeholders in braces are filled by the tests: weight {gain} (A/V^2),
* tap slope {slope} (1/V) about {pivot} V, activation curvature {bend} (1/V),
* balance current {bias} + {tilt}*v(sum) (A), supply {base} + {rise}*v(yp) (A),
* and drain offsets {skew} (V) on x2 and x4.

.subckt mult c cz yp sum vbp vcp vdd vss
Bx1 x1 vss V = v(c) - v(cz) + 0.01
Bx2 x2 vss V = v(c) - v(cz) + 0.01 + {skew}
Bx3 x3 vss V = 0.01
Bx4 x4 vss V = 0.01 + {skew}
Bout vss sum I = {gain} * (1 + {slope}*((v(yp) + v(sum))/2 - {pivot})) * (v(yp) - v(sum)) * (v(c) - v(cz)) * (1 + {bend}*(v(c) - v(cz))) + {bias} + {tilt}*v(sum)
Bsup vdd vss I = {base} + {rise}*v(yp)
Rb vbp vss 1e9
Rc vcp vss 1e9
.ends mult
