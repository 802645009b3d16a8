* Naptune whole circuit: power-up, calibration by the logic, then a small RF tone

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
.model peak_search_rtl d_cosim simulation="ivlng" delay=50p sim_args=["peak_search.vvp"]
.param lg=5.7n cal_amp=0.45 rf_amp=5m
.option method=gear

* IP supply, ramped at power-up, and the mixer's own
vsup sup 0 pwl(0 0 10n 0 30n {vdd})
rsup sup vdd 0.1
vmix vmix 0 {vdd}
bhalf half 0 v={vdd/2}

* bench reference
ibias vdd ibias 100u

* clock, reset and enable through 50 ohm, 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 400n 0 400.2n {vdd})
ren en_src enable 50

* Calibration tone from 250 ns until done, then the RF tone at the pin. The
* tone starts after the bias has settled, so the detector's idle level can be
* read first.
bcal cal_src 0 v={cal_amp}*sin(2*pi*2.44e9*time)*(time > 250n)*(v(done) < {vdd/2})
rcal cal_src cal_in 50
brf rf_src 0 v={2*rf_amp}*sin(2*pi*2.44e9*time)*(v(done) > {vdd/2})
rrf rf_src pin 50
xlg pin rf_g ind_q30 l={lg}

xdut rf_g out cal_in ibias code3 code2 code1 code0 track_a track_b swap strobe decide vdd 0 naptune

* the logic after the IP, so that a seed draws the IP as the offset bench does
xlogic clk rst_n enable decide code3 code2 code1 code0 track_a track_b swap strobe done
+ clock_gated vdd 0 peak_search_if vsupply={vdd}
xmix out vmix 0 mixer_pair

.save v(clk) v(clock_gated) v(done) v(enable) v(half) v(out) v(pin) v(track_a) v(track_b) v(vdd) i(vsup) v(code3) v(code2) v(code1) v(code0) v(xdut.det) i(l.xdut.xld.l1)
+ v(xdut.xsamp.hold_a) v(xdut.xsamp.hold_b)
* Gear at a fortieth of the carrier period moved the tank's response by
* about half a code, so the search ranked neighbouring codes the wrong way
* round. At an eightieth the ratio of two codes' tones at out is within
* 0.02 dB of that at a hundredth (design runs at typical).
.tran 20p 1.5u 0 5.1p

.control
set noaskquit
run

* drain current before enable, averaged over whole tone periods
meas tran core_pre avg i(l.xdut.xld.l1) from=300n to=381.967n
let core_ma = core_pre * 1000
echo "result core_pre_ma $&core_ma"

* calibration time and the code it chose
meas tran t_enable when v(enable)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
let cal_us = (t_done - t_enable) * 1e6
echo "result cal_us $&cal_us"

* Clock edges after done, at the clock pin and after the machine's own gate.
* The pin keeps its clock, so its count shows that the counting works.
let points = length(time)
let later = time[1,points - 1] gt t_done
let high = v(clk) gt v(half)
let rises = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let edges = mean(rises * later) * (points - 1)
echo "result clk_edges $&edges"
let high = v(clock_gated) gt v(half)
let rises = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let edges = mean(rises * later) * (points - 1)
echo "result clock_gated_edges $&edges"
let done_us = t_done * 1e6
let end_us = time[points - 1] * 1e6
echo "result done_us $&done_us"
echo "result end_us $&end_us"
let t_code = t_done + 10n
meas tran c3 find v(code3) at=$&t_code
meas tran c2 find v(code2) at=$&t_code
meas tran c1 find v(code1) at=$&t_code
meas tran c0 find v(code0) at=$&t_code
meas tran v_sup find v(vdd) at=$&t_code
let code = 8*(c3 gt v_sup/2) + 4*(c2 gt v_sup/2) + 2*(c1 gt v_sup/2) + (c0 gt v_sup/2)
echo "result code $&code"

* Tone amplitudes are the 2.44 GHz Fourier component over a whole number of
* periods, so the drift after the calibration tone stops drops out.
let carrier_sin = sin(2*pi*2.44e9*time)
let carrier_cos = cos(2*pi*2.44e9*time)
let out_sin = v(out) * carrier_sin
let out_cos = v(out) * carrier_cos
let pin_sin = v(pin) * carrier_sin
let pin_cos = v(pin) * carrier_cos

* Detector drop at the peak: its idle level before the tone, less the lower
* of the two levels held in the last step, one of which is the chosen code.
meas tran det_idle avg v(xdut.det) from=200n to=245n
meas tran t_fall_a when v(track_a)=v(half) fall=last
meas tran t_fall_b when v(track_b)=v(half) fall=last
let t_a0 = t_fall_a - 5n
let t_b0 = t_fall_b - 5n
meas tran det_a avg v(xdut.det) from=$&t_a0 to=$&t_fall_a
meas tran det_b avg v(xdut.det) from=$&t_b0 to=$&t_fall_b
let det_peak = det_a
if det_b lt det_a
  let det_peak = det_b
end
let cal_swing = 1000*(det_idle - det_peak)
echo "result cal_swing_mv $&cal_swing"

* tone level at the tank during the last comparison, over 80 periods
let t_b = t_done - 5n
let t_a = t_b - 80/2.44e9
meas tran cal_s integ out_sin from=$&t_a to=$&t_b
meas tran cal_c integ out_cos from=$&t_a to=$&t_b
let cal_mv = 2000 * sqrt(cal_s^2 + cal_c^2) / (t_b - t_a)
echo "result cal_out_mv $&cal_mv"
* the code on the bank in that window
meas tran last3 find v(code3) at=$&t_b
meas tran last2 find v(code2) at=$&t_b
meas tran last1 find v(code1) at=$&t_b
meas tran last0 find v(code0) at=$&t_b
let last_code = 8*(last3 gt v_sup/2) + 4*(last2 gt v_sup/2) + 2*(last1 gt v_sup/2) + (last0 gt v_sup/2)
echo "result last_code $&last_code"

* the calibration tone that leaves through the RF pin, same window
meas tran leak_s integ pin_sin from=$&t_a to=$&t_b
meas tran leak_c integ pin_cos from=$&t_a to=$&t_b
let leak_mv = 2000 * sqrt(leak_s^2 + leak_c^2) / (t_b - t_a)
echo "result cal_pin_mv $&leak_mv"

* Gain and power while amplifying, over 98 periods from 60 ns after done,
* once the bank's drains and the tank have settled on the chosen code
let t_1 = t_done + 60n
let t_2 = t_1 + 98/2.44e9
meas tran out_s integ out_sin from=$&t_1 to=$&t_2
meas tran out_c integ out_cos from=$&t_1 to=$&t_2
meas tran pin_s integ pin_sin from=$&t_1 to=$&t_2
meas tran pin_c integ pin_cos from=$&t_1 to=$&t_2
let tran_gain = 10*log10((out_s^2 + out_c^2) / (pin_s^2 + pin_c^2))
echo "result tran_gain_db $&tran_gain"
let supply_power = -v(vdd)*i(vsup)
meas tran power_avg avg supply_power from=$&t_1 to=$&t_2
let power_mw = power_avg * 1000
echo "result power_mw $&power_mw"

* the calibration in time, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata calibration v(xdut.det) v(code3) v(code2) v(code1) v(code0) v(done) v(vdd)

* Hold instants of the steps that ran. B also falls at the end of the
* settling wait, so a step's B instant is B's next fall after A's.
let high = v(track_a) gt v(half)
let a_falls = floor(mean((high[0,points - 2] - high[1,points - 1]) gt 0.5) * (points - 1) + 0.5)
let high = v(track_b) gt v(half)
let b_falls = floor(mean((high[0,points - 2] - high[1,points - 1]) gt 0.5) * (points - 1) + 0.5)
echo "result track_a_falls $&a_falls"
echo "result track_b_falls $&b_falls"
let hold_step = 0
let last_hold = 0
repeat $&a_falls
  let hold_step = hold_step + 1
  let b_fall = hold_step + 1
  meas tran fall_a when v(track_a)=v(half) fall=$&hold_step
  meas tran fall_b when v(track_b)=v(half) fall=$&b_fall
  let fall_a_ns = fall_a * 1e9
  let fall_b_ns = fall_b * 1e9
  echo "hold $&hold_step $&fall_a_ns $&fall_b_ns"
  let last_hold = fall_b
  unlet fall_a
  unlet fall_b
end

* det and the holds on a grid of a 40th of the tone period from zero to 4 ns
* past the last hold, so that every 40 points make one whole period. The run's
* own steps are uneven and its 20 ps print step is no divisor of the period.
let grid_step = 1 / (40 * 2.44e9)
let grid_end = last_hold + 4n
if grid_end gt time[points - 1]
  echo "Error: the run ends before the last hold instant"
end
let grid = grid_step * vector(floor(grid_end / grid_step) + 1)
let det_now = v(xdut.det)
let hold_a_now = v(xdut.xsamp.hold_a)
let hold_b_now = v(xdut.xsamp.hold_b)
set tran_plot = $curplot
setplot new
let time = {$tran_plot}.grid
setscale time
let det = interpolate({$tran_plot}.det_now)
let hold_a = interpolate({$tran_plot}.hold_a_now)
let hold_b = interpolate({$tran_plot}.hold_b_now)
wrdata holds det hold_a hold_b
.endc
.end
