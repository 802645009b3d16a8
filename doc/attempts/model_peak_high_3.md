# model_peak_high, attempt 3: Tank at a loaded Q near 7.5

The tank at a loaded Q of 6.9 to 8.0, the break-before-make sampler and the
offset row at 3.5 mV, with the model's calibrations over the specification's
spread about nominal: 2.478 GHz at ss_hot, where at the fast-passive end codes
8 and 9 lie within 0.06 dB and a hold error of the ripple's size keeps code 8,
every peak inside 2.48 GHz (sign-off run of the clean clone, the model's
figures).
