* Naptune input IP3: two tones at 2.40 and 2.41 GHz at three levels, at the code of most gain

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 lspread=1.0
.include ../spice/inductors.spice
.include ../spice/rf_pad.spice
.include ../build/cells.spice
* end of stand-alone set-up

.include ../spice/naptune.spice
.include mixer_pair.spice

* start values, both set again in the control block
.param code=6 lg=5.7n pin_dbm=-30
.param tone_amp={sqrt(8*50*1e-3*10**(pin_dbm/10))}
* reltol 1e-6 holds the solver's error on out, whose tolerance scales with
* the tank's 1.2 V, below the products; trtol 1e4 keeps the truncation-error
* control from cutting the 10 ps step, so the steps stay even and the sums
* leak no tone into the product bins (design notes, section Kit and tools,
* fourth round).
.option method=gear reltol=1e-6 trtol=1e4

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
ibias vdd ibias 100u
vc3 code3 0 {vdd*floor(code/8)}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}

* two tones from one 50 ohm source, each of available power pin_dbm
vt1 src mid dc 0 ac 1 sin(0 {tone_amp} 2.40G)
vt2 mid 0 sin(0 {tone_amp} 2.41G)
rs src pin 50
xlg pin rf_g ind_q30 l={lg}

xdut rf_g out 0 ibias code3 code2 code1 code0 0 0 0 0 decide vdd 0 naptune
xmix out vmix 0 mixer_pair

* the tone level, read back by the control block
vlevel level 0 {pin_dbm}

.save v(out) v(pin) v(level)

.control
set noaskquit

* bank code of most gain at 2.44 GHz
let code_gain = vector(16) * 0 - 1e9
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_now
  reset
  ac lin 1 2.44G 2.44G
  let gain_now = db(v(out)/v(pin))
  set gain_text = "$&gain_now"
  destroy all
  setplot const
  let code_gain[$code_now] = $gain_text
  echo "sweep $code_now $gain_text"
end
if vecmin(code_gain) lt -1e8
  echo "Error: a code of the sweep has no gain"
  quit 1
end
let best = 0
let position = 1
repeat 15
  if code_gain[position] gt code_gain[best]
    let best = position
  end
  let position = position + 1
end
echo "code = $&best"
alterparam code = $&best

* two tones at three levels 5 dB apart, below compression
let tone_dbm = vector(3) * 0 - 1e9
let intercept = vector(3) * 0 - 1e9
let product_db = vector(3) * 0 - 1e9
let level_count = 0
foreach level -40 -35 -30
  alterparam pin_dbm = $level
  reset
  tran 10p 150n 0 10p
  if vecmax(time) lt 149.9n
    echo "Error: the run at $level dBm stopped early"
    quit 1
  end
  * even 10 ps steps give 15000 points and a few of the start; more means
  * that steps were cut, and the sums would read a floor
  if length(time) gt 15100
    echo "Error: the run at $level dBm cut its 10 ps steps"
    quit 1
  end
  let level_read = v(level)[0]
  if abs(level_read - ($level)) gt 1e-6
    echo "Error: the tone level reads $&level_read dBm, not $level"
    quit 1
  end

  * Fourier components over one whole beat period (100 ns) after 50 ns of
  * settling, of v(out) less its mean over that window: wherever the steps
  * are uneven the sums leak part of the tank's 1.2 V into every bin, and
  * the product bins hold only microvolts. The parts are removed once read,
  * so a failed meas at the next tone leaves no value behind.
  meas tran out_mean avg v(out) from=50n to=150n
  let out_ac = v(out) - out_mean
  unlet out_mean
  let amplitude = vector(4) * 0
  let tone = 0
  foreach freq 2.39e9 2.40e9 2.41e9 2.42e9
    let wave_sin = out_ac * sin(2*pi*$freq*time)
    let wave_cos = out_ac * cos(2*pi*$freq*time)
    meas tran part_sin integ wave_sin from=50n to=150n
    meas tran part_cos integ wave_cos from=50n to=150n
    let amplitude[tone] = sqrt(part_sin^2 + part_cos^2) / 50n
    unlet part_sin part_cos
    let tone = tone + 1
  end
  if vecmin(amplitude) le 0
    echo "Error: a tone at $level dBm was not measured"
    quit 1
  end

  * intercept of the weaker side, and the two products' power
  let rise_low = 10*log10(amplitude[1] / amplitude[0])
  let rise_high = 10*log10(amplitude[2] / amplitude[3])
  let worst_rise = rise_low
  if rise_high lt rise_low
    let worst_rise = rise_high
  end
  let level_iip3 = level_read + worst_rise
  let level_product = 10*log10(amplitude[0]^2 + amplitude[3]^2)
  set iip3_text = "$&level_iip3"
  set product_text = "$&level_product"
  destroy all
  setplot const
  let tone_dbm[level_count] = $level
  let intercept[level_count] = $iip3_text
  let product_db[level_count] = $product_text
  let level_count = level_count + 1
  echo "level{$&level_count}_dbm = $level"
  echo "level{$&level_count}_iip3_dbm = $iip3_text"
end
if vecmin(intercept) lt -1e8
  echo "Error: a level has no intercept"
  quit 1
end
if vecmin(product_db) lt -1e8
  echo "Error: a level has no third-order products"
  quit 1
end

* least-squares slope of the products against the tone level
let level_mean = mean(tone_dbm)
let product_mean = mean(product_db)
let im3_slope = mean((tone_dbm - level_mean) * (product_db - product_mean)) / mean((tone_dbm - level_mean)^2)
echo "im3_slope = $&im3_slope"
let iip3 = vecmin(intercept)
echo "iip3_dbm = $&iip3"
.endc
.end
