* defuzz_lag.spice    an ideal stand-in of the DEFUZZ pins with a lag
* Written for tests/test_block.py, never signed off. out follows
* v(y9) + 2 mV + 0.02 * (v(c5) - 1/9 V) through R1 and C1, a lag of 100 ns;
* each activation pin is a 1 MOhm resistor to vss, so that a pin reads 1 V at
* full scale (1 uA); the current into vdd is 100 uA. The offset and offset_one
* decks read it at 700 ns and 800 ns, which can be worked by hand.
.subckt defuzz c1 c2 c3 c4 c5 c6 c7 c8 c9 y1 y2 y3 y4 y5 y6 y7 y8 y9 out ibias vdd vss
Bx x vss V = v(y9) + 0.002 + 0.02 * (v(c5) - 1 / 9)
R1 x out 1k
C1 out vss 100p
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
Isup vdd vss 100u
.ends defuzz
