# match_shift_rf, attempt 3: Tank damping resistor

The rppd damping resistor on `out` at 5 and 8 um with Cex of 14 um gave 26 and
28 MHz at the cold corners (design runs). Not kept for this row.
