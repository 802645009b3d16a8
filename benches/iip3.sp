* Naptune input IP3: two tones at 2.40 and 2.41 GHz, schematic at the typical code

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 lspread=1.0
.include ../spice/inductors.spice
.include ../build/cells.spice
* end of stand-alone set-up

.include ../spice/naptune.spice
.include mixer_pair.spice

* code 6 is the one that calibration picks at typical
.param code=6 lg=8.7n pin_dbm=-30
.param tone_amp={sqrt(8*50*1e-3*10**(pin_dbm/10))}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
ibias vdd ibias 100u
vc3 code3 0 {vdd*floor(code/8)}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}

* two tones from one 50 ohm source, each of available power pin_dbm
vt1 src mid sin(0 {tone_amp} 2.40G)
vt2 mid 0 sin(0 {tone_amp} 2.41G)
rs src pin 50
xlg pin rf_g ind_q30 l={lg}

xdut rf_g out 0 ibias code3 code2 code1 code0 0 0 0 0 decide vdd 0 naptune
xmix out vmix 0 mixer_pair

* the tone level, read back by the control block
vlevel level 0 {pin_dbm}

.save v(out) v(level)
.tran 10p 150n 0 10p

.control
set noaskquit
run
let level_dbm = v(level)[0]

* Fourier components over one whole beat period (100 ns) after 50 ns of settling
let amplitude = vector(4)
let index = 0
foreach freq 2.39e9 2.40e9 2.41e9 2.42e9
  let wave_sin = v(out) * sin(2*pi*$freq*time)
  let wave_cos = v(out) * cos(2*pi*$freq*time)
  meas tran part_sin integ wave_sin from=50n to=150n
  meas tran part_cos integ wave_cos from=50n to=150n
  let amplitude[index] = sqrt(part_sin^2 + part_cos^2) / 50n
  let index = index + 1
end
let rise_low = 10*log10(amplitude[1] / amplitude[0])
let rise_high = 10*log10(amplitude[2] / amplitude[3])
let worst_rise = rise_low
if rise_high lt rise_low
  let worst_rise = rise_high
end
let iip3 = level_dbm + worst_rise
echo "iip3_dbm = $&iip3"
.endc
.end
