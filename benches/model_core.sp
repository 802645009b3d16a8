* Naptune core with its inductors, detector and the mixer pair: tank and transconductance of every code, for the model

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

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
ibias vdd ibias 100u

* bank code through the logic's buffers
vc3 bit3 0 {vdd*floor(code/8)}
vc2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 bit0 0 {vdd*(code-2*floor(code/2))}
xbuf3 code3 bit3 vdd 0 sg13g2_buf_2
xbuf2 code2 bit2 vdd 0 sg13g2_buf_2
xbuf1 code1 bit1 vdd 0 sg13g2_buf_2
xbuf0 code0 bit0 vdd 0 sg13g2_buf_2

* 50 ohm source and the off-chip gate inductor
vs rf_src 0 dc 0 ac 1
rs rf_src pin 50
xlg pin rf_g ind_q30 l={lg}

* the core and its neighbours, as in the naptune top
xcore rf_g gate out src ibias code3 code2 code1 code0 vdd 0 lna_core
xpad rf_g vdd 0 rf_pad
xls src 0 ind_q10 l={0.8n*lspread} cp=5f
xld vdd out ind_q10 l={0.96n*lspread} cp=20f
vcal cal_src 0 dc 0 ac 0
rcal cal_src cal_in 50
xcc cal_in gate cap_cmim w=6.5e-6 l=6.5e-6
xdet out det vdd 0 detector
xmix out vmix 0 mixer_pair

* test current into the tank
iprobe 0 out dc 0 ac 0

* a lone bank-size MIM capacitor, for this corner's area capacitance
vref ref 0 dc 0 ac 0
xref ref 0 cap_cmim w=10e-6 l=10e-6

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7

alter vs acmag = 0
alter vref acmag = 1
ac lin 1 2.44G 2.44G
let cref = imag(-i(vref)) / (2*pi*2.44e9)
echo "result cref_f $&cref"
destroy all

* Every code: gain from the pin, the tank's impedance and the tone's gain.
* The code sources are altered rather than reset, which would read the deck
* again each time.
alter vref acmag = 0
let supply = @vdd[dc]
* bit n of code k, as the code sources' own parameters take it
define bit(k, n) floor(k / n) - 2 * floor(k / (2 * n))
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vc3 dc = supply * bit($k, 8)
  alter vc2 dc = supply * bit($k, 4)
  alter vc1 dc = supply * bit($k, 2)
  alter vc0 dc = supply * bit($k, 1)
  alter vcal acmag = 0
  alter vs acmag = 1
  ac lin 101 2.0G 3.0G
  let gain = mag(v(out)/v(pin))
  wrdata gain_$k gain
  destroy all
  alter vs acmag = 0
  alter iprobe acmag = 1
  ac lin 101 2.0G 3.0G
  let zr = real(v(out))
  let zi = imag(v(out))
  wrdata tank_$k zr zi
  destroy all
  alter iprobe acmag = 0
  alter vcal acmag = 1
  ac lin 1 2.44G 2.44G
  let tone = mag(v(out))
  echo "tone $k $&tone"
  destroy all
end
.endc
.end
