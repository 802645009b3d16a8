# search_peak_low_crossing, attempt 1: Gate inductor at 5.4 nH

Lg from 5.7 to 5.4 nH, which moves the input's resonance up by about 2 % at
every corner, cuts the downward tilt at ss_hot and lifts the kept codes'
peaks by about 12 MHz. At ss_hot with the
on-chip inductors at 1.03 of nominal and cap_cmim at 1.10 the search can keep
codes 3 and 4, which peak at 2.456 and 2.413 GHz. Over the spread about
nominal in steps of 0.01 at the four corners (AC design runs of the extracted
core, ranked by the calibration tone at `out`, with each corner's dead zone
of the sign-off run of 0294284) the kept codes reach 2.397 to 2.482 GHz, and
4 kept codes over the 1,764 points peak out of band (ff_cold 1, ss_cold 3).
The low end sits at ff_cold with cap_cmim near 1.1 and the high end at
ss_cold with cap_cmim at 0.9, so no gate inductor holds both. Left out.
