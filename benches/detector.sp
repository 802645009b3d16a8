* detector: swing, monotonicity, settling, ripple and current at 2.44 GHz

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/xschem/detector.spice
* end of stand-alone set-up

* amp is the peak level at in, and the source is raised by the 50 ohm / 1 kohm divider
.param amp=0 delay=0

* supplies
Vdd vdd 0 {vdd}
Vtank tank 0 {vdd}

* tank stand-in and RF source
Rtank tank in 1k
Vrf src 0 dc 0 sin(0 {amp*1.05} 2.44g {delay})
Rsrc src rf 50
Cblock rf in 100p

Xdut in det vdd 0 detector

* worst-case hold capacitor
Xhold det 0 cap_cmim w=26u l=26u m=1

.option method=gear reltol=1e-4
.save v(det) i(Vdd)

.control
* The time step is a 40th of the carrier period, so that after linearize
* every 40 points make one whole period and averages carry no ripple.
let period = 1/2.44e9
let step = period/40
let levels = vector(9)
compose levels values 0 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5
let settled = vector(9)
let current = vector(9)
let ripple = 0

* level sweep
let index = 0
foreach level 0 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5
  alterparam amp=$level
  reset
  tran $&step 60n 0 $&step
  linearize v(det) vdd#branch
  let points = length(v(det))
  let first = points - 960
  let last = points - 1
  let level_now = mean(v(det)[first,last])
  let current_now = -mean(vdd#branch[first,last])
  let tail = v(det)[points - 480,last]
  let ripple_now = vecmax(tail) - vecmin(tail)
  set level_text = "$&level_now"
  set current_text = "$&current_now"
  set ripple_text = "$&ripple_now"
  echo "transfer $level $level_text"
  destroy all
  setplot const
  let settled[index] = $level_text
  let current[index] = $current_text
  if index = 4
    let ripple = $ripple_text
  end
  let index = index + 1
end

* settling after a 0 to 150 mV step at 49 carrier periods
alterparam amp=0.15
alterparam delay=20.0820n
reset
tran $&step 120n 0 $&step
linearize v(det)
let points = length(v(det))
let final = mean(v(det)[points - 960,points - 1])
let band = 0.02*abs(settled[0] - final)
let windows = floor((points - 1960)/40)
let settle = 0
let count = windows - 1
repeat $&windows
  let start = 1960 + 40*count
  let average = mean(v(det)[start,start + 39])
  if abs(average - final) > band
    let settle = (count + 1)*period
    break
  end
  let count = count - 1
end

* figures
let swing = 1000*(settled[0] - settled[4])
let monotonic = 1
let index = 1
repeat 8
  if settled[index] >= settled[index - 1]
    let monotonic = 0
  end
  let index = index + 1
end
let settle_ns = 1e9*settle
let ripple_mv = 1000*ripple
let idd = 1e6*vecmax(current)

let idle = 1e6*current[0]
echo "level at in (V), det (V) and supply current (A):"
print levels settled current
echo "idle supply current (uA): $&idle"
echo "swing150_mv = $&swing"
echo "monotonic = $&monotonic"
echo "settle_ns = $&settle_ns"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd"
.endc

.end
