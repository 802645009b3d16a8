# match_shift_schematic, attempt 2: Fixed tank capacitor 41.1 um

Cf from 41.5 to 41.1 um a side, which moves the tank up by about 12 MHz at the
cold corners and 18 MHz at ss_hot. Both descriptions then keep code 13 at the
cold corners (6 MHz), but at tt (b) keeps code 7 where (a) keeps code 6 (-24
MHz), match_shift_rf reads 20 to 24 MHz at the cold corners, and the
calibration at ff_cold kept code 12 with a loss of 0.13 dB (signoff sim of
match and whole at the four corners, extracted core). Not kept.
