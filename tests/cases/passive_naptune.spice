* Passive stand-in for naptune with hand-computed figures at 2.44 GHz
* R1 in series, R2 with a parallel LC tank at 2.44 GHz to ground, so at the
* tank frequency: gain 2/3 (-3.522 dB), S11 0.25 (-12.04 dB), S22 0, S21 0.5,
* Delta -0.25, Rollett K 2.0, and noise factor 1 + (T/290)(R1+R2)/50 with the
* resistors at 27 C: 4.105 (6.133 dB).
* The end codes add a noiseless -250 ohm at rf_g and a noiseless series
* resistor at out, 25 ohm at code 0 and 200 ohm at code 15. Neither changes
* the gain from rf_g to an open out or the tank's resonance, but with 50 ohm
* ports code 0 gives S11 43/87, S22 19/87, S21 40/87, Delta -3/29 (0.103) and
* K 1.7, and code 15 gives S11 67/103, S22 69/103, S21 20/103, Delta 41/103
* (0.398) and K 3.8.
* The calibration input drives a noiseless current into the tank, 1 mA per
* volt at code 5 and 5 % less for each code away from it. The tank is 50 ohm
* at 2.44 GHz (R2 beside R1 and the 50 ohm source), so with 1 V on cal_in the
* tone at out is 50 mV at code 5 (-26.021 dB) and 47.5 mV at codes 4 and 6
* (-26.467 dB). Its source is at 0 V in every other analysis.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
r1 rf_g tank 50
r2 tank vss 100
ltank tank vss 1n
ctank tank vss 4.25462p
bcode code vss v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
bnegative rf_g vss i = (v(code) < 0.5 || v(code) > 14.5) ? -4m * v(rf_g) : 0
vsense tank series 0
bseries series out v = (v(code) < 0.5 ? 25 : v(code) > 14.5 ? 200 : 0) * i(vsense)
bcal vss tank i = 1m * v(cal_in) * (1 - 0.05 * abs(v(code) - 5))
.ends naptune
