# match_shift_rf, attempt 4: Shorter cascode

A cascode of 24 fingers instead of 40 gave 38 to 48 MHz at tt and ss_hot
(design runs). Not kept.
