# match_shift_rf, attempt 1: Input match with the pad alone

The input network was matched first to 50 ohm and then to 30 ohm with the RF
pad and its ESD diodes on `rf_g` and no gate-source capacitor. The extracted
fingers in the kit's RF model, (c), peaked 54 MHz above the same fingers in
the default model, (a), at typical (design runs of the AC deck on the
extracted core). Not kept, because the peak followed the description of M1.
