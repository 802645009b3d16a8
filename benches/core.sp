* Naptune core with its lumped inductors and the mixer pair: gain and peak of every bank code

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 lspread=1.0
.include ../spice/inductors.spice
.include ../spice/rf_pad.spice
.include sg13g2_stdcell.spice
.include ../build/cells.spice
* end of stand-alone set-up

.include mixer_pair.spice
.param code=0 lg=5.7n
.option method=gear
* Every operating point here needs gmin stepping, so the first Newton attempt
* is skipped: a third of the time, the same results.
.option noopiter

* detector input, as the whole circuit loads out
.param cdet=35f

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
ibias vdd ibias 100u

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

* 50 ohm source at 290 K, off-chip gate inductor
vs rf_src 0 dc 0 ac 1
rs rf_src pin 50 temp=-10.15
xlg pin rf_g ind_q30 l={lg}

xcore rf_g gate out src ibias code3 code2 code1 code0 vdd 0 lna_core
xpad rf_g vdd 0 rf_pad
xls src 0 ind_q10 l={0.8n*lspread} cp=5f
xld vdd out ind_q10 l={0.96n*lspread} cp=20f
cdet out 0 {cdet}
xmix out vmix 0 mixer_pair

* test current into the tank, for its resonance
iprobe 0 out dc 0 ac 0

.control
set noaskquit
let gains = vector(16)
let peaks = vector(16)
* The code sources are altered rather than reset, which would read the deck
* again each time.
let supply = @vdd[dc]
* bit n of code k, as the code sources' own parameters take it
define bit(k, n) floor(k / n) - 2 * floor(k / (2 * n))
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vc3 dc = supply * bit($k, 8)
  alter vc2 dc = supply * bit($k, 4)
  alter vc1 dc = supply * bit($k, 2)
  alter vc0 dc = supply * bit($k, 1)
  ac lin 1 2.44G 2.44G
  let gk = db(v(out)/v(pin))
  set gk_text = "$&gk"
  destroy all
  alter vs acmag = 0
  alter iprobe acmag = 1
  ac lin 376 1.8G 3.3G
  let response = mag(v(out))
  let at_top = response ge maximum(response)
  let pk = mean(real(frequency) * at_top) / mean(at_top) / 1e9
  set pk_text = "$&pk"
  destroy all
  alter vs acmag = 1
  alter iprobe acmag = 0
  setplot const
  let gains[$k] = $gk_text
  let peaks[$k] = $pk_text
  echo "code $k gain_db $gk_text tank_ghz $pk_text"
end

* every code must lower the peak, and the largest step sets the tie budget
let monotonic = 1
let step_max = 0
let index = 1
repeat 15
  if peaks[index] ge peaks[index - 1]
    let monotonic = 0
  end
  let step = 100*(peaks[index - 1] - peaks[index])/peaks[index - 1]
  if step gt step_max
    let step_max = step
  end
  let index = index + 1
end
let best = vecmax(gains)
let code0 = peaks[0]
let code15 = peaks[15]
echo "best_gain_db = $&best"
echo "code0_ghz = $&code0"
echo "code15_ghz = $&code15"
echo "monotonic = $&monotonic"
echo "step_max_pct = $&step_max"
.endc
.end
