# match_shift_rf, attempt 5: More gate-source capacitance

Cex raised by another 160 fF gave 24 MHz at ss_cold, at 2 dB more noise figure
at ss_hot (design run). Not kept.
