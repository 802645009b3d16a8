# search_peak_low_crossing, attempt 3: Attempt 2 with each bit's step equalised, drawn

Attempt 2 drawn and extracted, with the bit 0 unit at 11.0 um and the bit 3
units at 10.72 um, because the drains' own capacitance left bit 0's unit 7 %
weaker than the others and the step from code 7 to 8 25 % larger than the
rest. On transistors it met every `whole` row at the four corners (with the
calibration transient at an eightieth of the carrier period), the crossing
row at 2.4287 GHz, and over the spread in steps of 0.01 (AC design runs of
the extracted core) the kept codes peaked at 2.4003 to 2.4792 GHz. But the
model's calibrations then peaked at up to 2.486 GHz at ss_hot against the
listed 2.478 GHz of row model_peak_high, and the RF model's peak moved 16 to
24 MHz from the default model's at the cold corners, where row
match_shift_rf held before (`signoff sim` of `model` and `match` at the four
corners). Left out, because it worsens a listed miss.
