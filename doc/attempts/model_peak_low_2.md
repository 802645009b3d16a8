# model_peak_low, attempt 2: Faster hold chain

The margins' circuit at a loaded Q of 5.2 to 5.7 with the rebuilt detector and
sampler: the model's calibrations over the corner's own passives kept a code
peaking at 2.409 GHz at ss_hot (sign-off run of commit 6e0695a, the model's
figures).
