# model_peak_low, attempt 1: Gate inductor and fixed tank capacitor

On the margins' circuit, Lg of 5.5 to 5.9 nH and the fixed tank capacitor at
36.0 and 36.4 um: with Lg 5.9 nH ss_hot kept code 2 and peaked at 2.398 GHz
(design runs of whole and match on the extracted core). Lg 5.6 nH was kept.
