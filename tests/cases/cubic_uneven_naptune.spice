* Stand-in for naptune whose time steps are uneven, for the IP3 measurement
* As the expanding cubic stand-in, with a pulse source whose edges are
* breakpoints at instants that are no multiple of 10 ps, so ngspice cuts its
* steps about them (about 970 more points in 150 ns than even 10 ps steps).
* The IP3 deck must refuse the run.

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
rmatch rf_g vss 50
bcode code vss v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
bcubic out vss v = 1.2 + 10 * ((1 - 0.005*(v(code) - 11)*(v(code) - 11)) * v(rf_g) + 1333.33 * v(rf_g) * v(rf_g) * v(rf_g))
vedge edge vss pulse(0 1 0 1p 1p 1.37n 3.11n)
redge edge vss 1k
.ends naptune
