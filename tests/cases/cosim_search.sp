Peak search through d_cosim with the kit's buffers, peak at code 11, typical

* Run from any folder once $ROOT is replaced by the repository root, e.g.
*   sed "s|\$ROOT|$PWD|g" tests/cases/cosim_search.sp > RUN/cosim_search.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/peak_search_if.spice

.model peak_search_rtl d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/rtl/peak_search.vvp"]

.param vsupply=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vsupply}
vclk clk_source 0 pulse(0 {vsupply} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 30n 0 30.2n {vsupply})
venable enable 0 pwl(0 0 100n 0 100.2n {vsupply})

xdut clk rst_n enable decide code3 code2 code1 code0 track_a track_b swap strobe done
+ clock_gated vdd 0 peak_search_if vsupply={vsupply}

* Pin loads
cclk clk 0 20f
ccode3 code3 0 50f
ccode2 code2 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f
ctrack_a track_a 0 20f
ctrack_b track_b 0 20f
cswap swap 0 20f
cstrobe strobe 0 30f
cdone done 0 10f

* Bench stand-in for detector, sampler and comparator
* The detector level falls toward the peak at code 11 and settles in 2 ns.
bdetector level 0 v = 0.9 - 0.25 / (1 + ((8 * (v(code3) > 0.6) + 4 * (v(code2) > 0.6)
+ + 2 * (v(code1) > 0.6) + (v(code0) > 0.6) - 11) / 4) ^ 2)
rdetector level detector 1k
cdetector detector 0 2p

shold_a detector hold_a track_a 0 bench_switch
chold_a hold_a 0 1p
shold_b detector hold_b track_b 0 bench_switch
chold_b hold_b 0 1p

* decide is 1 when the positive input is higher, hold A there while swap is low
bcompare compare 0 v = {vsupply} * (v(swap) > 0.6 ? v(hold_b) > v(hold_a) : v(hold_a) > v(hold_b))
slatch compare latch strobe 0 bench_switch
clatch latch 0 100f
rdecide latch decide 1k
cdecide decide 0 10f

.model bench_switch sw vt=0.6 vh=0.1 ron=100 roff=1e12

.control
save v(enable) v(done) v(code3) v(code2) v(code1) v(code0)
tran 0.5n 1.5u

meas tran t_enable when v(enable)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran bit3 find v(code3) at=1.45u
meas tran bit2 find v(code2) at=1.45u
meas tran bit1 find v(code1) at=1.45u
meas tran bit0 find v(code0) at=1.45u

* Only the branch with every result present and right ends in quit 0, because
* ngspice reads a missing vector in an if as false.
let done_peak = vecmax(v(done))
if done_peak gt 0.6
  let final_code = 8 * (bit3 gt 0.6) + 4 * (bit2 gt 0.6) + 2 * (bit1 gt 0.6) + (bit0 gt 0.6)
  let cal_us = (t_done - t_enable) * 1e6
  echo "final_code = $&final_code"
  echo "cal_us = $&cal_us"
  if final_code eq 11
    if cal_us le 1.0
      quit 0
    end
  end
end
echo "done missing, late or with a code other than 11"
quit 1
.endc

.end
