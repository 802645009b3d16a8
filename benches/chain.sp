* Naptune hold chain: detector and sampler through one search's code changes at the logic's timing

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/xschem/detector.spice
.include ../build/xschem/sampler.spice
* end of stand-alone set-up

* Tone at the detector input, with the tank's impedance at the tone as its
* source. It first climbs a staircase of 16 levels of 8 ns each, with both
* holds off, for the detector's transfer. Then it takes the level of the code
* before enable (amp0) and of the codes of the four steps (amp1 to amp8, A
* then B in each step). The model bench puts in the levels and path of its
* corner; these are typical.
.param amp0=0.050 amp1=0.143 amp2=0.128 amp3=0.098 amp4=0.113 amp5=0.131 amp6=0.146 amp7=0.146 amp8=0.143
.param rsource=94 cin=30f
.option method=trap reltol=1e-4

vdd vdd 0 {vdd}

* The envelope moves 1 ns after each code edge, about the tank's own ring
* time at a loaded Q of 5. vscale corrects it for the detector's loading of
* the source, so that env is the amplitude at in.
.param t0=133.16n cycle=20n e=100p ring=1n
venv env 0 pwl(0 0 8n 0.00 8.1n 0.02 16n 0.02 16.1n 0.04 24n 0.04 24.1n 0.06 32n 0.06 32.1n 0.08
+ 40n 0.08 40.1n 0.10 48n 0.10 48.1n 0.12 56n 0.12 56.1n 0.14 64n 0.14 64.1n 0.16
+ 72n 0.16 72.1n 0.18 80n 0.18 80.1n 0.20 88n 0.20 88.1n 0.22 96n 0.22 96.1n 0.25
+ 104n 0.25 104.1n 0.30 112n 0.30 112.1n 0.40 120n 0.40 120.1n 0.50 128n 0.50 128.1n {amp0}
+ {t0+2*cycle} {amp0} {t0+2*cycle+ring} {amp1} {t0+13*cycle} {amp1} {t0+13*cycle+ring} {amp2}
+ {t0+20*cycle} {amp2} {t0+20*cycle+ring} {amp3} {t0+23*cycle} {amp3} {t0+23*cycle+ring} {amp4}
+ {t0+30*cycle} {amp4} {t0+30*cycle+ring} {amp5} {t0+33*cycle} {amp5} {t0+33*cycle+ring} {amp6}
+ {t0+40*cycle} {amp6} {t0+40*cycle+ring} {amp7} {t0+43*cycle} {amp7} {t0+43*cycle+ring} {amp8})
vscale scale 0 dc 1
brf tone vdd v = v(env) * v(scale) * sin(2 * pi * 2.44e9 * time)
vtest src tone dc 0 ac 0
rsource src in {rsource}

* Track and swap lines as peak_search drives them from t0, edges 60 ps after
* the clock edge and as fast as the logic's buffers. The buffers themselves
* are left out, because they would cost a fifth of the run. Both holds follow the first code from enable at cycle 2; B
* lets go at 10, A at 13; then A and B take 3 cycles each from 20, 30 and 40.
vtrack_a track_a 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+e} 0
+ {t0+20*cycle} 0 {t0+20*cycle+e} {vdd} {t0+23*cycle} {vdd} {t0+23*cycle+e} 0
+ {t0+30*cycle} 0 {t0+30*cycle+e} {vdd} {t0+33*cycle} {vdd} {t0+33*cycle+e} 0
+ {t0+40*cycle} 0 {t0+40*cycle+e} {vdd} {t0+43*cycle} {vdd} {t0+43*cycle+e} 0)
vtrack_b track_b 0 pwl(0 0
+ {t0+2*cycle} 0 {t0+2*cycle+e} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+e} 0
+ {t0+13*cycle} 0 {t0+13*cycle+e} {vdd} {t0+16*cycle} {vdd} {t0+16*cycle+e} 0
+ {t0+23*cycle} 0 {t0+23*cycle+e} {vdd} {t0+26*cycle} {vdd} {t0+26*cycle+e} 0
+ {t0+33*cycle} 0 {t0+33*cycle+e} {vdd} {t0+36*cycle} {vdd} {t0+36*cycle+e} 0
+ {t0+43*cycle} 0 {t0+43*cycle+e} {vdd} {t0+46*cycle} {vdd} {t0+46*cycle+e} 0)
vswap swap 0 pwl(0 0
+ {t0+17.5*cycle} 0 {t0+17.5*cycle+e} {vdd} {t0+19.5*cycle} {vdd} {t0+19.5*cycle+e} 0
+ {t0+27.5*cycle} 0 {t0+27.5*cycle+e} {vdd} {t0+29.5*cycle} {vdd} {t0+29.5*cycle+e} 0
+ {t0+37.5*cycle} 0 {t0+37.5*cycle+e} {vdd} {t0+39.5*cycle} {vdd} {t0+39.5*cycle+e} 0)

* Sampler first, so that a seed draws it as in the whole circuit
xsamp det track_a track_b swap inp inn vdd 0 sampler
xdet in det vdd 0 detector

* the comparator's input capacitance, from the offset bench
cinp inp 0 {cin}
cinn inn 0 {cin}

* The holds start empty, as after power-up
.ic v(xsamp.hold_a)=0 v(xsamp.hold_b)=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7

* amplitude at in per volt of the source
alter vtest acmag = 1
ac lin 1 2.44g 2.44g
let ratio = mag(v(in))
set ratio_text = "$&ratio"
destroy all
let ratio = $ratio_text
let inverse = 1 / ratio
alter vscale dc = $&inverse
echo "source_ratio = $&ratio"

* A twentieth of the carrier period, so that every 20 points after linearize
* make one whole period. Trapezoidal integration at this step reads the held
* levels within 0.1 mV of gear at twice the points.
let period = 1 / 2.44e9
let step = period / 20
save v(det) v(xsamp.hold_a) v(xsamp.hold_b)
tran $&step 1073n 0 $&step
if vecmax(time) lt 1072n
  echo "Error: the transient stopped early"
end

* Each stair's span, and det over its last 2 ns. det is still 1 mV or so
* from its end there, so the model bench fits each stair's end.
let stair = 0
foreach level 0 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.25 0.30 0.40 0.50
  let t_start = 8n * stair
  let t_end = t_start + 8n
  let t_late = t_end - 2n
  meas tran late avg v(det) from=$&t_late to=$&t_end
  echo "stair $level $&t_start $&t_end $&late"
  unlet late
  let stair = stair + 1
end
linearize v(det) v(xsamp.hold_a) v(xsamp.hold_b)
let det = v(det)
let hold_a = v(xsamp.hold_a)
let hold_b = v(xsamp.hold_b)
wrdata chain_holds det hold_a hold_b
destroy all
.endc
.end
