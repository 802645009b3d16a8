* Stand-in for naptune in the settle bench, with held levels worked out by hand
* det is settle_top - settle_step * code, stiff. Each hold is a 1 pF RC that
* follows det through 20 kohm (hold A) or settle_rb (hold B) while its track
* line is high, so after a track of T from level V0 toward V it holds
* V + (V0 - V) exp(-T / RC). out carries twice the tone at cal_in, which the
* 50 ohm source halves, so the tone at out is cal_amp.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
rpin rf_g vss 50
rcal cal_in vss 50
ribias ibias vss 1k
rdecide decide vss 1k
bout out vss v = v(vdd) + 2 * v(cal_in)
bdet det vss v = settle_top - settle_step * (8*(v(code3) > 0.6) + 4*(v(code2) > 0.6) + 2*(v(code1) > 0.6) + (v(code0) > 0.6))
xsamp det track_a track_b vss settle_holds
.ends naptune

.subckt settle_holds det track_a track_b vss
bfollow_a vss hold_a i = (v(det) - v(hold_a)) / 20k * (v(track_a) > 0.6)
chold_a hold_a vss 1p
rleak_a hold_a vss 1e12
bfollow_b vss hold_b i = (v(det) - v(hold_b)) / settle_rb * (v(track_b) > 0.6)
chold_b hold_b vss 1p
rleak_b hold_b vss 1e12
.ends settle_holds
