* defuzz_ringing.spice    a stand-in of the DEFUZZ pins whose out rings
* Written for tests/test_block.py, never signed off. out is 1.39 V less
* 0.24 times v(c5), plus 0.1 times (v(c9) - 1 V), a 30 MHz sine and a creep
* of creep volts a second, so out is 1.39 V with c9 alone at full scale and
* 1.15 V with c5 and c9 at full scale. The sine's amplitude is swing_alone
* with c5 at 0 and swing_r2 with c5 at full scale, and out moves by
* shift_alone and shift_r2 the same way. The swings, shifts and creep are
* parameters that the test sets in the deck. Each activation pin is
* a 1 MOhm resistor to vss, so that a pin reads 1 V at full scale (1 uA), and
* the current into vdd is 100 uA.
.subckt defuzz c1 c2 c3 c4 c5 c6 c7 c8 c9 y1 y2 y3 y4 y5 y6 y7 y8 y9 out ibias vdd vss
Bout out vss V = 1.39 - 0.24 * v(c5) + 0.1 * (v(c9) - 1) + creep * time
+ + (swing_alone + (swing_r2 - swing_alone) * v(c5)) * sin(2 * 3.14159265359 * 30e6 * time)
+ + shift_alone + (shift_r2 - shift_alone) * v(c5)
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
