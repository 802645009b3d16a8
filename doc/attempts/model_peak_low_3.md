# model_peak_low, attempt 3: Tank at a loaded Q near 7.5

The tank at a loaded Q of 6.9 to 8.0, the break-before-make sampler and the
offset row at 3.5 mV, with the model's calibrations over the specification's
spread about nominal: 2.404 GHz at ff_cold (inductance 0.95 and cap_cmim 1.10
of nominal, offset +3.5 mV and a hold error of +7.0 mV) and 2.407 GHz at tt in
an end-code case beyond the spread, every peak inside 2.40 GHz (sign-off run
of the clean clone, the model's figures).
