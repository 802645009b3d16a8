* Naptune core over the spread of the on-chip inductors and cap_cmim: each code's gain from the RF pin and its calibration tone at out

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

.include ../spice/naptune.spice
.include mixer_pair.spice
.param lg=5.7n
.option method=gear
* Every operating point here needs gmin stepping, so the first Newton attempt
* is skipped: a third of the time, the same results.
.option noopiter

* supplies and bench reference
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
iba vdd ibias 100u

* bank code through the logic's buffers
vc3 bit3 0 0
vc2 bit2 0 0
vc1 bit1 0 0
vc0 bit0 0 0
xbuf3 code3 bit3 vdd 0 sg13g2_buf_2
xbuf2 code2 bit2 vdd 0 sg13g2_buf_2
xbuf1 code1 bit1 vdd 0 sg13g2_buf_2
xbuf0 code0 bit0 vdd 0 sg13g2_buf_2

* the RF pin behind 50 ohm, and the calibration input's own 50 ohm source
vs src 0 dc 0 ac 1
rs src pin 50
xlg pin rfg ind_q30 l={lg}
xdut rfg out cal_in ibias code3 code2 code1 code0 0 0 0 0 decide vdd 0 naptune
xmix out vmix 0 mixer_pair
vcal cal_src 0 dc 0 ac 0
rcal cal_src cal_in 50

.control
set noaskquit
let supply = @vdd[dc]
define bit(k, n) floor(k / n) - 2 * floor(k / (2 * n))
let gains = vector(16)
let swings = vector(16)
* The bench rewrites these two lists. The inductor scale moves Ls and Ld
* together, as the corners do, and cap_cmim's every cap_cmim of the IP.
foreach ls 1.0
  alterparam lspread = $ls
  reset
  foreach cs 1.0
    altermod cmim_core cj = 1.5e-15 * $cs
    * gain at 2.44 GHz and the tone at out, every code
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vc3 dc = supply * bit($k, 8)
      alter vc2 dc = supply * bit($k, 4)
      alter vc1 dc = supply * bit($k, 2)
      alter vc0 dc = supply * bit($k, 1)
      alter vcal acmag = 0
      alter vs acmag = 1
      ac lin 1 2.44G 2.44G
      let gk = db(v(out)/v(pin))
      let const.gains[$k] = gk
      destroy all
      alter vs acmag = 0
      alter vcal acmag = 1
      ac lin 1 2.44G 2.44G
      let wk = db(v(out))
      let const.swings[$k] = wk
      destroy all
    end
    * The gain peak of each code near the most tone, on a 2 MHz grid and then
    * on a 0.25 MHz grid about it. The dead zone is far narrower than 0.6 dB.
    let top = vecmax(swings)
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if const.swings[$k] ge const.top - 0.6
        alter vc3 dc = supply * bit($k, 8)
        alter vc2 dc = supply * bit($k, 4)
        alter vc1 dc = supply * bit($k, 2)
        alter vc0 dc = supply * bit($k, 1)
        alter vcal acmag = 0
        alter vs acmag = 1
        ac lin 201 2.25G 2.65G
        let response = mag(v(out)/v(pin))
        let at_top = response ge maximum(response)
        let coarse = mean(real(frequency) * at_top) / mean(at_top)
        let low = coarse - 2e6
        let high = coarse + 2e6
        set low = "$&low"
        set high = "$&high"
        destroy all
        ac lin 17 $low $high
        let response = mag(v(out)/v(pin))
        let at_top = response ge maximum(response)
        let peak = mean(real(frequency) * at_top) / mean(at_top) / 1e9
        let gk = const.gains[$k]
        let wk = const.swings[$k]
        echo "point $ls $cs $k $&gk $&wk $&peak"
        destroy all
      end
    end
  end
end
.endc
.end
