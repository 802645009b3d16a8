* Stand-in for naptune whose cubic term compresses, for the IP3 measurement
* As the expanding stand-in, the 1.2 V on out included, with a = -1333.33,
* so each fundamental falls by (9/4) |a| x^3 and the reading
* P + 10 log10((x - 2.25 |a| x^3) / (0.75 |a| x^3)) is -20.132 dBm at
* -40 dBm a tone, -20.433 at -35 and -21.549 at -30.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
rmatch rf_g vss 50
bcode code vss v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
bcubic out vss v = 1.2 + 10 * ((1 - 0.005*(v(code) - 11)*(v(code) - 11)) * v(rf_g) - 1333.33 * v(rf_g) * v(rf_g) * v(rf_g))
.ends naptune
