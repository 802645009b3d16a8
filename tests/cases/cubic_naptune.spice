* Stand-in for naptune with a known third-order term, for the IP3 measurement
* The gate node is matched (50 ohm), so it carries half the source EMF, and
* out = 1.2 V + 10 (g x + a x^3), the 1.2 V standing for the tank's DC, with
* g = 1 - 0.005 (c - 11)^2 at bank code c. Code 11 has the most gain, and
* there a = 1333.33 puts the input IP3 amplitude at
* x = sqrt(4 / 3a) = 31.6 mV, an EMF of 63.2 mV or -20 dBm available. With two
* tones the cubic term also lifts each fundamental by (9/4) a x^3, so at P dBm
* a tone, where x^2 = 1e-3 * 10^((P + 20)/10), the reading is
* P + 10 log10((x + 2.25 a x^3) / (0.75 a x^3)): -19.872 dBm at -40 dBm a
* tone, -19.606 at -35 and -18.861 at -30. The products rise 3 dB per dB.
* At code 5 (g = 0.82) the reading at -40 dBm would be -20.706 dBm.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
rmatch rf_g vss 50
bcode code vss v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
bcubic out vss v = 1.2 + 10 * ((1 - 0.005*(v(code) - 11)*(v(code) - 11)) * v(rf_g) + 1333.33 * v(rf_g) * v(rf_g) * v(rf_g))
.ends naptune
