* Naptune: core, lumped inductors, calibration detector, sampler and comparator

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
* Sampler and comparator first. ngspice draws mismatch in netlist order, so a
* seed then gives them the same draw here as in the offset bench.
xsamp det track_a track_b swap inp inn vdd vss sampler
xcomp inp inn strobe decide vdd vss comparator

xcore rf_g gate out src ibias code3 code2 code1 code0 vdd vss lna_core
xpad rf_g vdd vss rf_pad

* on-chip inductors, outside the drawn core
xls src vss ind_q10 l={0.8n*lspread} cp=5f
xld vdd out ind_q10 l={0.96n*lspread} cp=20f

* calibration path
xcc cal_in gate cap_cmim w=6.5e-6 l=6.5e-6
xdet out det vdd vss detector

* supply decoupling, 10 pF
xdec vdd vss cap_cmim w=81e-6 l=81e-6
.ends naptune
