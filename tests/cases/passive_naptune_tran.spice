* Passive stand-in for naptune in the calibration transient, with hand figures
* The signal path is 50 ohm in series and 100 ohm to ground, so with Lg shorted
* the gain is 2/3 (-3.522 dB). The core current runs from vdd through a Q10
* inductor named as Ld is and 240 ohm: 1.2 V / 241.84 ohm = 4.962 mA. With the
* 100 uA reference the supply gives 5.062 mA, or 6.07 mW at 1.1995 V.
* decide stays low, so the two strobes of the first step contradict each other
* and the search stops at code 7, 19 cycles (0.38 us) after enable.
* det is 1 V less 7.5 times the mean square of the open cal_in pin, filtered
* over 10 ns. The 0.2 V tone has a mean square of 0.02 V^2, so det drops by
* 150 mV once the tone is on.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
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
