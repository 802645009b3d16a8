* Naptune at a fixed bank code: gain, noise, S-parameters and the code sweep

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
.include mixer_pair.spice
.param code=8 lg=5.7n
.option method=gear
* Every operating point here needs gmin stepping, so the first Newton attempt
* is skipped: a third of the time, the same results.
.option noopiter

* supplies and bench reference
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
iba vdd ibias_a 100u
ibb vdd ibias_b 100u

* Bank code through the logic's buffers. Their output resistance is in the
* path of the RF that an off switch couples onto its gate.
vc3 bit3 0 {vdd*floor(code/8)}
vc2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 bit0 0 {vdd*(code-2*floor(code/2))}
xbuf3 code3 bit3 vdd 0 sg13g2_buf_2
xbuf2 code2 bit2 vdd 0 sg13g2_buf_2
xbuf1 code1 bit1 vdd 0 sg13g2_buf_2
xbuf0 code0 bit0 vdd 0 sg13g2_buf_2

* Copy B has buffers of its own, because two copies on one set of code lines
* changed copy A's gain by 0.1 dB through the off switches' gates.
xbuf3b code3b bit3 vdd 0 sg13g2_buf_2
xbuf2b code2b bit2 vdd 0 sg13g2_buf_2
xbuf1b code1b bit1 vdd 0 sg13g2_buf_2
xbuf0b code0b bit0 vdd 0 sg13g2_buf_2

* copy A: gain and noise, only the mixer pair on out
vsa src_a 0 dc 0 ac 1
* ngspice reads an instance temp 27 C high, so -10.15 holds this resistor at 290 K
rsa src_a pin_a 50 temp=-10.15
xlga pin_a rfg_a ind_q30 l={lg}
xdut_a rfg_a out_a cal_a ibias_a code3 code2 code1 code0 0 0 0 0 dec_a vdd 0 naptune
xmix_a out_a vmix 0 mixer_pair
* the calibration input's 50 ohm source, which damps the gate a little
vcal_a cal_src_a 0 dc 0 ac 0
rcal_a cal_src_a cal_a 50
* test current into the tank, for the resonance of the end codes
iprobe 0 out_a dc 0 ac 0

* copy B: S-parameters, output port DC-blocked
vp1 pin_b 0 dc 0 ac 1 portnum 1 z0 50
xlgb pin_b rfg_b ind_q30 l={lg}
xdut_b rfg_b out_b cal_b ibias_b code3b code2b code1b code0b 0 0 0 0 dec_b vdd 0 naptune
cblock out_b port2 100p
vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
rcal_b cal_b 0 50

.control
set noaskquit
* gain, peak and noise at the chosen code
ac lin 1 2.44G 2.44G
let gain = db(v(out_a)/v(pin_a))
echo "result gain_db $&gain"
* the peak is the frequency of the largest gain on a 2 MHz grid, so a curve
* with no peak inside the sweep reads as its end
ac lin 251 2.2G 2.7G
let response = mag(v(out_a)/v(pin_a))
let at_top = response ge maximum(response)
let peak = mean(real(frequency) * at_top) / mean(at_top) / 1e9
echo "result peak_ghz $&peak"
noise v(out_a) vsa lin 1 2.44G 2.44G
let nf = 10*log10(inoise_spectrum^2 / (4*1.380649e-23*290*50))
echo "result nf_db $&nf"

* noise figure over the band, for the datasheet
noise v(out_a) vsa lin 51 2.2G 2.7G
* a sweep leaves its integrated noise as the current plot, after the spectrum
setplot previous
let nf_curve = 10*log10(inoise_spectrum^2 / (4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise_curve nf_curve

* S-parameters of copy B
alter vsa acmag = 0
sp lin 9 2.40G 2.48G
let s11 = maximum(db(s_1_1))
echo "result s11_db $&s11"
sp lin 51 2.2G 2.7G
let s11_curve = db(s_1_1)
wrdata s11_curve s11_curve

* stability at the chosen code
sp lin 151 0.5G 8G
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2*mag(s_1_2*s_2_1))
let k_now = minimum(rollett)
let delta_now = maximum(delta)
set k_chosen = "$&k_now"
set delta_chosen = "$&delta_now"
echo "result k_chosen $k_chosen"
echo "result delta_chosen $delta_chosen"
destroy all

* Every code over frequency, for its gain at 2.44 GHz, which lies on the
* 0.25 MHz grid, and its gain peak, found as the chosen code's is. Then the
* tone at out for 1 V behind the calibration input's 50 ohm, which is what
* the detector ranks the codes by. The code sources are altered rather than
* reset, which would read the deck again each time.
alter vsa acmag = 1
let supply = @vdd[dc]
* bit n of code k, as the code sources' own parameters take it
define bit(k, n) floor(k / n) - 2 * floor(k / (2 * n))
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vc3 dc = supply * bit($k, 8)
  alter vc2 dc = supply * bit($k, 4)
  alter vc1 dc = supply * bit($k, 2)
  alter vc0 dc = supply * bit($k, 1)
  ac lin 1201 2.30G 2.60G
  let response = mag(v(out_a)/v(pin_a))
  let at_tone = abs(real(frequency) - 2.44e9) lt 1e3
  let gk = db(mean(response * at_tone) / mean(at_tone))
  let at_top = response ge maximum(response)
  let peak = mean(real(frequency) * at_top) / mean(at_top) / 1e9
  set gain_k = "$&gk"
  set peak_k = "$&peak"
  destroy all
  alter vsa acmag = 0
  alter vcal_a acmag = 1
  ac lin 1 2.44G 2.44G
  let swing = db(v(out_a))
  echo "sweep $k $gain_k $peak_k $&swing"
  destroy all
  alter vcal_a acmag = 0
  alter vsa acmag = 1
end

* Stability and tank resonance of the end codes, the resonance as the peak of
* the tank's impedance
foreach k 0 15
  alter vc3 dc = supply * bit($k, 8)
  alter vc2 dc = supply * bit($k, 4)
  alter vc1 dc = supply * bit($k, 2)
  alter vc0 dc = supply * bit($k, 1)
  alter vsa acmag = 0
  alter iprobe acmag = 0
  sp lin 151 0.5G 8G
  let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2*mag(s_1_2*s_2_1))
  let k_now = minimum(rollett)
  let delta_now = maximum(delta)
  set k_code{$k} = "$&k_now"
  set delta_code{$k} = "$&delta_now"
  echo "stability code $k k $&k_now delta $&delta_now"
  alter iprobe acmag = 1
  ac lin 376 1.8G 3.3G
  let response = mag(v(out_a))
  let at_top = response ge maximum(response)
  let resonance = mean(real(frequency) * at_top) / mean(at_top) / 1e9
  echo "result code{$k}_ghz $&resonance"
  destroy all
end

* least K and greatest abs(Delta) of the three codes
setplot const
compose k_codes values $k_chosen $k_code0 $k_code15
compose delta_codes values $delta_chosen $delta_code0 $delta_code15
if length(k_codes) = 3
  if length(delta_codes) = 3
    let k_least = vecmin(k_codes)
    let delta_greatest = vecmax(delta_codes)
    echo "result k_min $&k_least"
    echo "result delta_max $&delta_greatest"
  end
end
.endc
.end
