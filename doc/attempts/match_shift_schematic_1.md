# match_shift_schematic, attempt 1: Tank at a loaded Q near 7.5

Ld of 0.96 nH without the damping resistor, Cf of 41.5 um and 11.2 um bank
units, Lg 5.7 nH. At ff_cold and ss_cold the schematic's devices with the
extracted wiring, (b), keep code 13 where the extracted fingers, (a), keep
code 12, the two within 0.02 dB, so their peaks differ by the step: -22 MHz at
both cold corners, 10 MHz at tt and 14 MHz at ss_hot (sign-off run of the
clean clone of 8258091, extracted core). Kept for the peak placement.
