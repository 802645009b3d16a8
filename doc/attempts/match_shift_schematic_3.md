# match_shift_schematic, attempt 3: Fixed tank capacitor 41.3 um

Cf at 41.3 um a side, half the move of the attempt before. The cold corners
read 6 MHz and ss_hot 14 MHz, but at tt (b) keeps code 7 where (a) keeps code
6 (-24 MHz) (signoff sim of match at the four corners, extracted core). Not
kept: with a code step of 28 to 52 MHz and (b)'s tank a few MHz above (a)'s,
some corner always has the two descriptions on either side of a near tie.
