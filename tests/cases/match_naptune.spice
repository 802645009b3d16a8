* Stand-in for naptune whose tank is tuned by the code: R1 in series, then
* R2 with L and C to ground. C is cbase plus the code's units, and cbase
* puts the resonance at 2.44 GHz on code tank_code at lspread 1. At that
* code the figures are those of the passive stand-in: gain 2/3 (-3.522 dB)
* and noise factor 1 + (T/290)(R1+R2)/50 with the resistors at 27 C, 4.105
* (6.133 dB). ngspice's switch element is open in AC whatever its state, so
* the code switches are resistors set by the code lines.

.param tank_code=3 cunit=0.4p cres=17.0185p

.subckt naptune rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd vss
r1 rf_g out 50
r2 out vss 100
ltank out vss {0.25n*lspread}
cbase out vss {cres - tank_code*cunit}
c0 out n0 {cunit}
rswitch0 n0 vss r={v(code0, vss) > 0.6 ? 1e-3 : 1e12}
c1 out n1 {2*cunit}
rswitch1 n1 vss r={v(code1, vss) > 0.6 ? 1e-3 : 1e12}
c2 out n2 {4*cunit}
rswitch2 n2 vss r={v(code2, vss) > 0.6 ? 1e-3 : 1e12}
c3 out n3 {8*cunit}
rswitch3 n3 vss r={v(code3, vss) > 0.6 ? 1e-3 : 1e12}
rcal cal_in vss 1k
rbias ibias vss 1k
rdecide decide vss 1k
.ends naptune
