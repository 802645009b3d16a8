* Naptune settle: held detector levels after each kind of code change, against the same codes tracked long

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 lspread=1.0
.include ../spice/inductors.spice
.include ../spice/rf_pad.spice
.include sg13g2_stdcell.spice
.include ../build/cells.spice
* end of stand-alone set-up

.include ../spice/naptune.spice
.include ../spice/peak_search_if.spice
.include mixer_pair.spice
.param lg=5.7n cal_amp=0.45
.option method=gear

* Supplies as in the whole bench, but up from the operating point, so the
* bias needs no settling wait before the tone
vsup sup 0 {vdd}
rsup sup vdd 0.1
vmix vmix 0 {vdd}
ibias vdd ibias 100u

* RF pin on a quiet 50 ohm source
vrf rf_src 0 0
rrf rf_src pin 50
xlg pin rf_g ind_q30 l={lg}

* calibration tone from 40 ns, as the whole bench feeds it
vcal cal_src 0 dc 0 sin(0 {cal_amp} 2.44g 40n)
rcal cal_src cal_in 50

xdut rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd 0 naptune
xmix out vmix 0 mixer_pair

* The logic's outputs through its own buffers. An edge of cycle N starts at
* t0 + N cycles, 60 ps after that cycle's clock edge, and takes 100 ps, as
* the bridges of the logic's interface give it.
.param t0=5.16n cycle=20n e=100p
xbuffers code3_in code2_in code1_in code0_in track_a_in track_b_in swap_in strobe_in 0
+ code3 code2 code1 code0 track_a track_b swap strobe done vdd 0 peak_search_buffers

* The holds start empty, as after power-up. The logic puts out the first
* code at enable and both holds follow it through the settling wait.
.ic v(xdut.xsamp.hold_a)=0 v(xdut.xsamp.hold_b)=0

* Two search steps as the logic runs them from enable at cycle 2 (code 7
* through the 8-cycle wait and on A, 8 on B, then 3 and 4 from cycle 20),
* then the same two steps with tracks of 8 cycles for the settled levels.
* The long tracks end 25 to 40 cycles after the short ones, whole multiples
* of 100 ns, so every hold instant meets the tone at the same phase.
*   code  0 | 7 @2 | 8 @13 | 3 @20 | 4 @23 | 7 @30 | 8 @38 | 3 @50 | 4 @58
*   A tracks 2-13, 20-23, 30-38 and 50-58; B tracks 2-10, 13-16, 23-26, 38-46 and 58-66
*   strobes at 16, 18, 26, 28, 46, 48 and 66, swap high from 17.5 to 19.5, 27.5 to 29.5 and 47.5 to 49.5
vcode3 code3_in 0 pwl(0 0
+ {t0+13*cycle} 0 {t0+13*cycle+e} {vdd} {t0+20*cycle} {vdd} {t0+20*cycle+e} 0
+ {t0+38*cycle} 0 {t0+38*cycle+e} {vdd} {t0+50*cycle} {vdd} {t0+50*cycle+e} 0)
vcode2 code2_in 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+e} 0
+ {t0+23*cycle} 0 {t0+23*cycle+e} {vdd} {t0+38*cycle} {vdd} {t0+38*cycle+e} 0
+ {t0+58*cycle} 0 {t0+58*cycle+e} {vdd})
vcode1 code1_in 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+e} 0
+ {t0+20*cycle} 0 {t0+20*cycle+e} {vdd} {t0+23*cycle} {vdd} {t0+23*cycle+e} 0
+ {t0+30*cycle} 0 {t0+30*cycle+e} {vdd} {t0+38*cycle} {vdd} {t0+38*cycle+e} 0
+ {t0+50*cycle} 0 {t0+50*cycle+e} {vdd} {t0+58*cycle} {vdd} {t0+58*cycle+e} 0)
vcode0 code0_in 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+e} 0
+ {t0+20*cycle} 0 {t0+20*cycle+e} {vdd} {t0+23*cycle} {vdd} {t0+23*cycle+e} 0
+ {t0+30*cycle} 0 {t0+30*cycle+e} {vdd} {t0+38*cycle} {vdd} {t0+38*cycle+e} 0
+ {t0+50*cycle} 0 {t0+50*cycle+e} {vdd} {t0+58*cycle} {vdd} {t0+58*cycle+e} 0)
vtrack_a track_a_in 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+e} 0
+ {t0+20*cycle} 0 {t0+20*cycle+e} {vdd} {t0+23*cycle} {vdd} {t0+23*cycle+e} 0
+ {t0+30*cycle} 0 {t0+30*cycle+e} {vdd} {t0+38*cycle} {vdd} {t0+38*cycle+e} 0
+ {t0+50*cycle} 0 {t0+50*cycle+e} {vdd} {t0+58*cycle} {vdd} {t0+58*cycle+e} 0)
vtrack_b track_b_in 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+e} 0
+ {t0+13*cycle} 0 {t0+13*cycle+e} {vdd} {t0+16*cycle} {vdd} {t0+16*cycle+e} 0
+ {t0+23*cycle} 0 {t0+23*cycle+e} {vdd} {t0+26*cycle} {vdd} {t0+26*cycle+e} 0
+ {t0+38*cycle} 0 {t0+38*cycle+e} {vdd} {t0+46*cycle} {vdd} {t0+46*cycle+e} 0
+ {t0+58*cycle} 0 {t0+58*cycle+e} {vdd} {t0+66*cycle} {vdd} {t0+66*cycle+e} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t0+16*cycle} 0 {t0+16*cycle+e} {vdd} {t0+17*cycle} {vdd} {t0+17*cycle+e} 0
+ {t0+18*cycle} 0 {t0+18*cycle+e} {vdd} {t0+19*cycle} {vdd} {t0+19*cycle+e} 0
+ {t0+26*cycle} 0 {t0+26*cycle+e} {vdd} {t0+27*cycle} {vdd} {t0+27*cycle+e} 0
+ {t0+28*cycle} 0 {t0+28*cycle+e} {vdd} {t0+29*cycle} {vdd} {t0+29*cycle+e} 0
+ {t0+46*cycle} 0 {t0+46*cycle+e} {vdd} {t0+47*cycle} {vdd} {t0+47*cycle+e} 0
+ {t0+48*cycle} 0 {t0+48*cycle+e} {vdd} {t0+49*cycle} {vdd} {t0+49*cycle+e} 0
+ {t0+66*cycle} 0 {t0+66*cycle+e} {vdd})
vswap swap_in 0 pwl(0 0
+ {t0+17.5*cycle} 0 {t0+17.5*cycle+e} {vdd} {t0+19.5*cycle} {vdd} {t0+19.5*cycle+e} 0
+ {t0+27.5*cycle} 0 {t0+27.5*cycle+e} {vdd} {t0+29.5*cycle} {vdd} {t0+29.5*cycle+e} 0
+ {t0+47.5*cycle} 0 {t0+47.5*cycle+e} {vdd} {t0+49.5*cycle} {vdd} {t0+49.5*cycle+e} 0)

.save v(xdut.det) v(xdut.xsamp.hold_a) v(xdut.xsamp.hold_b) v(out)
.tran 10.2p 1335n 0 10.2p

.control
set noaskquit
run

* Each hold is read as its edge starts, while it still follows det, against
* the same hold at the end of the long track of the same code. Every read is
* cleared once used, so a measure that fails stops the deck at its use
* rather than leaving an old value behind.
let t_start = 5.16e-9
let cycle = 20e-9

let t_short = t_start + 13*cycle
let t_long = t_start + 38*cycle
meas tran short find v(xdut.xsamp.hold_a) at=$&t_short
meas tran long find v(xdut.xsamp.hold_a) at=$&t_long
let residue_0to7 = 1000*(short - long)
let held_7 = 1000*long
unlet short long

let t_short = t_start + 16*cycle
let t_long = t_start + 46*cycle
meas tran short find v(xdut.xsamp.hold_b) at=$&t_short
meas tran long find v(xdut.xsamp.hold_b) at=$&t_long
let residue_7to8 = 1000*(short - long)
let held_8 = 1000*long
unlet short long

let t_short = t_start + 23*cycle
let t_long = t_start + 58*cycle
meas tran short find v(xdut.xsamp.hold_a) at=$&t_short
meas tran long find v(xdut.xsamp.hold_a) at=$&t_long
let residue_8to3 = 1000*(short - long)
let held_3 = 1000*long
unlet short long

let t_short = t_start + 26*cycle
let t_long = t_start + 66*cycle
meas tran short find v(xdut.xsamp.hold_b) at=$&t_short
meas tran long find v(xdut.xsamp.hold_b) at=$&t_long
let residue_3to4 = 1000*(short - long)
let held_4 = 1000*long
unlet short long

* the row's figure, the largest distance of any kind
let worst = abs(residue_0to7)
if abs(residue_7to8) gt worst
  let worst = abs(residue_7to8)
end
if abs(residue_8to3) gt worst
  let worst = abs(residue_8to3)
end
if abs(residue_3to4) gt worst
  let worst = abs(residue_3to4)
end

* Detector idle level before the tone, and the tone at the tank over the
* last 100 ns of the long track of code 7, for comparison with the whole bench
meas tran det_idle avg v(xdut.det) from=10n to=35n
let idle_mv = 1000*det_idle
let t_b = t_start + 38*cycle
let t_a = t_b - 100n
let out_sin = v(out) * sin(2*pi*2.44e9*time)
let out_cos = v(out) * cos(2*pi*2.44e9*time)
meas tran tone_s integ out_sin from=$&t_a to=$&t_b
meas tran tone_c integ out_cos from=$&t_a to=$&t_b
let tone_mv = 2000 * sqrt(tone_s^2 + tone_c^2) / (t_b - t_a)

echo "residue_0to7_mv = $&residue_0to7"
echo "residue_7to8_mv = $&residue_7to8"
echo "residue_8to3_mv = $&residue_8to3"
echo "residue_3to4_mv = $&residue_3to4"
echo "residue_mv = $&worst"
echo "held_7_mv = $&held_7"
echo "held_8_mv = $&held_8"
echo "held_3_mv = $&held_3"
echo "held_4_mv = $&held_4"
echo "det_idle_mv = $&idle_mv"
echo "tone_mv = $&tone_mv"
.endc
.end
