* Naptune input match, gain peak and noise at the code of most gain at 2.44 GHz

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
.param code=8 lg=5.7n ports=1
.option method=gear
* Every operating point here needs gmin stepping, so the first Newton attempt
* is skipped: a third of the time, the same results.
.option noopiter

* supplies and bench reference
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
iba vdd ibias_a 100u

* bank code through the logic's buffers
vc3 bit3 0 {vdd*floor(code/8)}
vc2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 bit0 0 {vdd*(code-2*floor(code/2))}
xbuf3 code3 bit3 vdd 0 sg13g2_buf_2
xbuf2 code2 bit2 vdd 0 sg13g2_buf_2
xbuf1 code1 bit1 vdd 0 sg13g2_buf_2
xbuf0 code0 bit0 vdd 0 sg13g2_buf_2

* copy A: gain and noise, only the mixer pair on out
vsa src_a 0 dc 0 ac 1
* ngspice reads an instance temp 27 C high, so -10.15 holds this resistor at 290 K
rsa src_a pin_a 50 temp=-10.15
xlga pin_a rfg_a ind_q30 l={lg}
xdut_a rfg_a out_a cal_a ibias_a code3 code2 code1 code0 0 0 0 0 dec_a vdd 0 naptune
xmix_a out_a vmix 0 mixer_pair
vcal_a cal_src_a 0 dc 0 ac 0
rcal_a cal_src_a cal_a 50

* Copy B: S-parameters, output port DC-blocked, with its own buffers and
* reference. It is left out of the code sweep, where it would more than
* double the time of every operating point.
.if (ports == 1)
ibb vdd ibias_b 100u
xbuf3b code3b bit3 vdd 0 sg13g2_buf_2
xbuf2b code2b bit2 vdd 0 sg13g2_buf_2
xbuf1b code1b bit1 vdd 0 sg13g2_buf_2
xbuf0b code0b bit0 vdd 0 sg13g2_buf_2
vp1 pin_b 0 dc 0 ac 1 portnum 1 z0 50
xlgb pin_b rfg_b ind_q30 l={lg}
xdut_b rfg_b out_b cal_b ibias_b code3b code2b code1b code0b 0 0 0 0 dec_b vdd 0 naptune
cblock out_b port2 100p
vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
rcal_b cal_b 0 50
.endif

.control
set noaskquit
* The bench puts the inductor spreads to run on the foreach line. Each reset
* keeps a plot of the whole circuit, so every figure is copied out as text
* and the plots are destroyed at once.
foreach spread 1.0
  alterparam lspread = $spread
  alterparam ports = 0

  * Every code at 2.44 GHz, the first of equal gains taken. The code sources
  * are altered rather than reset, which would read the deck again each time.
  reset
  setplot const
  let supply = @vdd[dc]
  let best_code = 0
  let best_gain = -1000
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level3 = supply*floor($k/8)
    let level2 = supply*(floor($k/4) - 2*floor($k/8))
    let level1 = supply*(floor($k/2) - 2*floor($k/4))
    let level0 = supply*($k - 2*floor($k/2))
    alter vc3 dc = $&level3
    alter vc2 dc = $&level2
    alter vc1 dc = $&level1
    alter vc0 dc = $&level0
    ac lin 1 2.44G 2.44G
    let gain = db(v(out_a)/v(pin_a))
    set gain_text = "$&gain"
    destroy all
    setplot const
    echo "sweep $spread $k $gain_text"
    if $gain_text gt best_gain
      let best_gain = $gain_text
      let best_code = $k
    end
  end
  set code_text = "$&best_code"
  echo "chosen $spread $code_text"

  alterparam code = $code_text
  reset

  * peak on a 2 MHz grid, so a curve with no peak inside reads as its end
  ac lin 251 2.2G 2.7G
  let response = mag(v(out_a)/v(pin_a))
  let at_top = response ge maximum(response)
  let peak = mean(real(frequency) * at_top) / mean(at_top) / 1e9
  set peak_text = "$&peak"
  let check = db(response[120])
  set check_text = "$&check"
  destroy all
  echo "figure $spread peak_ghz $peak_text"
  echo "figure $spread gain_check_db $check_text"

  noise v(out_a) vsa lin 1 2.44G 2.44G
  let nf = 10*log10(inoise_spectrum^2 / (4*1.380649e-23*290*50))
  set nf_text = "$&nf"
  destroy all
  echo "figure $spread nf_db $nf_text"

  * S11 of copy B at every 10 MHz of the band
  alterparam ports = 1
  reset
  alter vsa acmag = 0
  sp lin 9 2.40G 2.48G
  let s11 = db(s_1_1)
  let index = 0
  repeat 9
    let point_hz = real(frequency[index])
    let point_db = s11[index]
    echo "s11 $spread $&point_hz $&point_db"
    let index = index + 1
  end
  destroy all
end
.endc
.end
