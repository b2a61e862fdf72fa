* defuzz_standin.spice    an ideal stand-in of the DEFUZZ pins
* Written for tests/test_block.py, never signed off: out follows y1 + y9 - 0.9 V,
* each activation pin is a 1 MOhm resistor to vss, and the current into vdd
* is 100 uA plus 20 uA per volt of c9, so that every figure of the surface
* deck can be worked by hand from its states.
.subckt defuzz c1 c2 c3 c4 c5 c6 c7 c8 c9 y1 y2 y3 y4 y5 y6 y7 y8 y9 out ibias vdd vss
Bout out vss V = v(y1) + v(y9) - 0.9
RC1 c1 vss 1meg
RC2 c2 vss 1meg
RC3 c3 vss 1meg
RC4 c4 vss 1meg
RC5 c5 vss 1meg
RC6 c6 vss 1meg
RC7 c7 vss 1meg
RC8 c8 vss 1meg
RC9 c9 vss 1meg
RB ibias vss 100k
Bsup vdd vss I = 100e-6 + 20e-6 * v(c9, vss)
.ends defuzz
