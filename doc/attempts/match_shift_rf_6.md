# match_shift_rf, attempt 6: Tank at a loaded Q near 7.5

Ld of 0.96 nH without the damping resistor, Cf of 41.5 um and 11.2 um bank
units, Lg 5.7 nH: (c) sits 30 to 34 MHz above (a) at ss_hot over the inductor
spread and up to 30 MHz at tt, and -12 to -8 MHz at the cold corners (sign-off
run of the clean clone, extracted core). Kept for the peak placement; this row
stays pending.
