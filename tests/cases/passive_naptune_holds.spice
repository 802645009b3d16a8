* Passive stand-in for naptune in the calibration transient, with a hold pair
* The figures are those of the transient stand-in without holds: gain 2/3
* (-3.522 dB), 4.962 mA of core current, 6.07 mW, a tie at the first step
* (code 7, 0.38 us) and a 150 mV drop of det with the 0.2 V tone.
* Each hold carries 2 mV of ripple at the tone while its track line is high
* and sits at a fixed level while it is low: A 6 mV and B 2 mV below 0.7 V.
* Over a whole tone period the ripple averages to nothing, so A keeps -6 mV
* beyond its average, B -2 mV, and the A-B ripple is 4 mV.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
xsamp track_a track_b vss hold_pair
r1 rf_g out 50
r2 out vss 100
xld vdd core ind_q10 l=1.2n
rcore core vss 240
ribias ibias vss 1k
rdecide decide vss 1k
bsquare square vss v = v(cal_in) * v(cal_in)
rfilter square filtered 1k
cfilter filtered vss 10p
bdet det vss v = 1.0 - 7.5 * v(filtered)
.ends naptune

.subckt hold_pair track_a track_b vss
bhold_a hold_a vss v = 0.7 + (v(track_a) > 0.6 ? 2m * sin(2 * pi * 2.44e9 * time) : -6m)
bhold_b hold_b vss v = 0.7 + (v(track_b) > 0.6 ? 2m * sin(2 * pi * 2.44e9 * time) : -2m)
.ends hold_pair
