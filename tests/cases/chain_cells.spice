* Stand-ins for the detector and the sampler in the chain deck, with held
* levels worked out by hand. det settles on 0.9 - 2 A^2 for a tone of peak A
* at in, through 100 kohm into 20 fF (2 ns). Each hold follows det through
* 20 kohm into 1 pF while its track line is high, and through 40 kohm while
* both are, without loading det.

.subckt detector in det vdd vss
bsquare raw vss v = 0.9 - 4 * (v(in) - v(vdd)) * (v(in) - v(vdd))
rout raw det 100k
cdet det vss 20f
.ends detector

.subckt sampler det track_a track_b swap inp inn vdd vss
bfollow_a vss hold_a i = (v(det) - v(hold_a)) / 20k * (v(track_a) > 0.6) / (1 + (v(track_b) > 0.6))
chold_a hold_a vss 1p
rleak_a hold_a vss 1e12
bfollow_b vss hold_b i = (v(det) - v(hold_b)) / 20k * (v(track_b) > 0.6) / (1 + (v(track_a) > 0.6))
chold_b hold_b vss 1p
rleak_b hold_b vss 1e12
rinp inp vss 1meg
rinn inn vss 1meg
rswap swap vss 1meg
.ends sampler
