# match_shift_rf, attempt 2: Gate-source capacitor Cex

Cex of 8, 12, 14 and 16 um a side, each with the input re-centred for about 30
ohm, gave (c) 34, 22, 16 and 10 MHz above (a) at typical, but 32 to 36 MHz at
ss_cold for 12 and 14 um, at 1.24 to 1.68 dB of noise figure at typical
(design runs on the extracted core). Cex of 14 um was kept, for the noise
figure.
