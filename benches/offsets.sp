Naptune sampler and comparator offsets

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include ../build/xschem/sampler.spice
.include ../build/xschem/comparator.spice
* end of stand-alone set-up

* det sits this far below vdd, between the no-signal level and the peak
.param det_drop=0.3
* reltol 1e-3: at 1e-4 eight mismatch samples at typical took 1.75 times as
* long and moved one sample's two thresholds by one step of the grid
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
vss vss 0 0

* det from a 1 kohm source, A level until 81 ns, then B level. The 0.5 pF
* stands for the detector's own filter, and it also keeps ngspice from stalling
* on det while both track switches are off. The step from A to B takes 2 ns,
* because a 0.5 ns step stalled one mismatch sample at ss_hot.
vcm cm 0 {vdd-det_drop}
vdiff diff 0 0
vphase phase 0 pwl(0 0 81n 0 83n 1)
bdet det_source 0 v = v(cm) + v(diff) * (0.5 - v(phase))
rdet det_source det 1k
cdet det 0 0.5p

* sequence at 50 MHz as peak_search drives it, through the kit's buffers: both
* holds track for the first cycle, then A for three and B for three, and each
* strobe is one cycle high and one low, with swap moving on the falling clock
* edge in between
vtrack_a track_a_in 0 pwl(0 {vdd} 80n {vdd} 80.2n 0)
vtrack_b track_b_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 80n 0 80.2n {vdd} 140n {vdd} 140.2n 0)
vswap swap_in 0 pwl(0 0 170n 0 170.2n {vdd})
vstrobe strobe_in 0 pwl(0 0 140n 0 140.2n {vdd} 160n {vdd} 160.2n 0 180n 0 180.2n {vdd} 200n {vdd} 200.2n 0)

* vsense carries the comparator's own input current, for its capacitance
xsampler det track_a track_b swap inp inn vdd vss sampler
vsense inp comparator_inp dc 0 ac 1
xcomparator comparator_inp inn strobe decide vdd vss comparator

* buffers after the cells, so that a seed draws the cells as in the whole circuit
xbuf_a track_a track_a_in vdd vss sg13g2_buf_1
xbuf_b track_b track_b_in vdd vss sg13g2_buf_1
xbuf_swap swap swap_in vdd vss sg13g2_buf_1
xbuf_strobe strobe strobe_in vdd vss sg13g2_buf_1

.control
save v(decide) v(inp) v(inn) v(vdd) v(comparator_inp) i(vsense)

* input capacitance in reset, where the swap shares charge
ac lin 1 1meg 1meg
let cin = imag(i(vsense) / v(comparator_inp)) / (2 * pi * 1meg) * 1e15
set cin_text = "$&cin"
destroy all
setplot const

* Two binary searches, one for each order, on a grid of span/128 over
* -span to +span: each run bisects the wider of the two intervals, and both
* strobes' decisions narrow every interval that holds its step. Both end on
* the interval of span/128 that holds their threshold, as two searches of
* eight runs each would, in fewer runs wherever the thresholds share their
* first halvings. A threshold beyond the span, or a comparator of the wrong
* sign, leaves its interval on a bound, which is an error.
let span = 0.012
let width = span / 128
let lo0 = -span
let hi0 = span
let lo1 = -span
let hi1 = span
let run = 0
let ok = 1
repeat 16
  if (hi0 - lo0) le width + 1e-9
    if (hi1 - lo1) le width + 1e-9
      break
    end
  end
  if (hi0 - lo0) ge (hi1 - lo1)
    let step = (lo0 + hi0) / 2
  else
    let step = (lo1 + hi1) / 2
  end
  alter vdiff dc = step
  * A step of at most 0.5 ns: one mismatch sample at typical stalled on the
  * latch's regeneration at 1 ns, and 0.5 ns takes a quarter less time than
  * 0.2 ns.
  tran 0.2n 220n 0 0.5n

  * a run that stopped short would leave the last run's values in place
  if vecmax(time) lt 219.5n
    echo "Error: the transient stopped before the second strobe was read"
    let ok = 0
    break
  end

  * decide at the end of each strobe-low cycle, where peak_search reads it, so
  * the SR latch must hold it; the held difference before and after the swap
  let supply = mean(v(vdd))
  let late0 = (time ge 175n) * (time le 179.5n)
  let late1 = (time ge 215n) * (time le 219.5n)
  let early0 = (time ge 164n) * (time le 169.5n)
  let early1 = (time ge 178n) * (time le 179.8n)
  let dec0 = mean(late0 * v(decide)) / mean(late0) / supply
  let dec1 = mean(late1 * v(decide)) / mean(late1) / supply
  let before = mean(early0 * (v(inp) - v(inn))) / mean(early0)
  let after = mean(early1 * (v(inp) - v(inn))) / mean(early1)
  set dec0_text = "$&dec0"
  set dec1_text = "$&dec1"
  set before_text = "$&before"
  set after_text = "$&after"
  destroy all
  setplot const
  let dec0 = $dec0_text
  let dec1 = $dec1_text

  if (dec0 gt 0.2) and (dec0 lt 0.8) or (dec1 gt 0.2) and (dec1 lt 0.8)
    echo "Error: decide is not at a logic level after a strobe"
    let ok = 0
    break
  end
  * the held differences of the first two runs, whose steps differ by half
  * the span, for the share that the swap keeps
  if run = 0
    let before_first = $before_text
    let after_first = $after_text
  end
  if run = 1
    let before_second = $before_text
    let after_second = $after_text
  end
  if (step gt lo0) and (step lt hi0)
    if dec0 gt 0.5
      let hi0 = step
    else
      let lo0 = step
    end
  end
  if (step gt lo1) and (step lt hi1)
    if dec1 gt 0.5
      let lo1 = step
    else
      let hi1 = step
    end
  end
  let run = run + 1
end
if ok = 1
  if ((hi0 - lo0) gt width + 1e-9) or ((hi1 - lo1) gt width + 1e-9)
    echo "Error: the searches did not reach span/128 in 16 runs"
    let ok = 0
  end
end
if ok = 1
  if (lo0 le -span + 1e-9) or (hi0 ge span - 1e-9) or (lo1 le -span + 1e-9) or (hi1 ge span - 1e-9)
    echo "Error: a threshold lies on a bound of the 12 mV span, or the comparator decides with the wrong sign"
    let ok = 0
  end
end
echo "runs $&run"

* offset_swapN_mv is the A-B difference at det where that strobe flips. The
* comparator's own offset moves the two thresholds apart and sets the tie band
* that the search sees, so offset_mv is half their difference; half their sum,
* with the sign changed, is the sampler's share.
if ok = 1
  let offset_swap0_mv = (lo0 + hi0) / 2 * 1000
  let offset_swap1_mv = (lo1 + hi1) / 2 * 1000
  let offset_mv = (offset_swap0_mv - offset_swap1_mv) / 2
  let sampler_mv = -(offset_swap0_mv + offset_swap1_mv) / 2
  let hold_keep_pct = -(after_first - after_second) / (before_first - before_second) * 100
  let cin_ff = $cin_text
  print offset_swap0_mv offset_swap1_mv offset_mv hold_keep_pct cin_ff
  echo "sampler share of the offset (mV): $&sampler_mv"
end
.endc
.end
