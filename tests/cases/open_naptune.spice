* Stand-in for naptune with no path from the gate to out

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
rmatch rf_g vss 50
rout out vss 50
.ends naptune
