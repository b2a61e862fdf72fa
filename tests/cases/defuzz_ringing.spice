* defuzz_ringing.spice    a stand-in of the DEFUZZ pins whose out rings
* Written for tests/test_block.py, never signed off. out is 1.39 V plus
* 0.1 times (v(c9) - 1 V), a 30 MHz sine of amplitude swing and a creep of
* creep volts a second, where swing and creep are parameters that the test
* sets in the deck. Each activation pin is a 1 MOhm resistor to vss, so
* that a pin reads 1 V at full scale (1 uA), and the current into vdd is
* 100 uA.
.subckt defuzz c1 c2 c3 c4 c5 c6 c7 c8 c9 y1 y2 y3 y4 y5 y6 y7 y8 y9 out ibias vdd vss
Bout out vss V = 1.39 + 0.1 * (v(c9) - 1) + swing * sin(2 * 3.14159265359 * 30e6 * time)
+ + creep * time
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
