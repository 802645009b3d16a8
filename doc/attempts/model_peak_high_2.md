# model_peak_high, attempt 2: Faster hold chain

The margins' circuit at a loaded Q of 5.2 to 5.7 with the rebuilt detector and
sampler: the model's calibrations over the corner's own passives kept a code
peaking at 2.478 GHz at ss_cold (sign-off run of commit 6e0695a, the model's
figures).
