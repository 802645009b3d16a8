* Naptune bank: drain settling after each code change, with the core biased and the kit's buffers on the code

* stand-alone set-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 lspread=1.0
.include ../spice/inductors.spice
.include sg13g2_stdcell.spice
.include ../build/spice/lna_core.spice
* end of stand-alone set-up

.include mixer_pair.spice
.option method=gear

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
ibias vdd ibias 100u
rs pin 0 50
xlg pin rf_g ind_q30 l=8.7n
xcore rf_g gate out src ibias code3 code2 code1 code0 vdd 0 lna_core
xls src 0 ind_q10 l={0.8n*lspread} cp=5f
xld vdd out ind_q10 l={0.96n*lspread} cp=20f
xmix out vmix 0 mixer_pair

* Codes 15, 0, 8, 7, 8, 15 and 0, one every 160 ns from 100 ns, so every bit
* turns on and off and bit 3 turns off against all the others. Edges of
* 200 ps, as the logic's bridges give, then the logic's buffers.
.param t0=100n hold=160n e=200p
vb3 b3 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+hold} {vdd} {t0+hold+e} 0 {t0+2*hold} 0 {t0+2*hold+e} {vdd} {t0+3*hold} {vdd} {t0+3*hold+e} 0 {t0+4*hold} 0 {t0+4*hold+e} {vdd} {t0+6*hold} {vdd} {t0+6*hold+e} 0)
vb2 b2 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+hold} {vdd} {t0+hold+e} 0 {t0+3*hold} 0 {t0+3*hold+e} {vdd} {t0+4*hold} {vdd} {t0+4*hold+e} 0 {t0+5*hold} 0 {t0+5*hold+e} {vdd} {t0+6*hold} {vdd} {t0+6*hold+e} 0)
vb1 b1 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+hold} {vdd} {t0+hold+e} 0 {t0+3*hold} 0 {t0+3*hold+e} {vdd} {t0+4*hold} {vdd} {t0+4*hold+e} 0 {t0+5*hold} 0 {t0+5*hold+e} {vdd} {t0+6*hold} {vdd} {t0+6*hold+e} 0)
vb0 b0 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+hold} {vdd} {t0+hold+e} 0 {t0+3*hold} 0 {t0+3*hold+e} {vdd} {t0+4*hold} {vdd} {t0+4*hold+e} 0 {t0+5*hold} 0 {t0+5*hold+e} {vdd} {t0+6*hold} {vdd} {t0+6*hold+e} 0)
xbuf3 code3 b3 vdd 0 sg13g2_buf_2
xbuf2 code2 b2 vdd 0 sg13g2_buf_2
xbuf1 code1 b1 vdd 0 sg13g2_buf_2
xbuf0 code0 b0 vdd 0 sg13g2_buf_2

.save v(xcore.xbank.n0) v(xcore.xbank.n1) v(xcore.xbank.n2) v(xcore.xbank.n3)
* No tone runs here, so the step limit is 0.5 ns and the error control takes
* the edges. At 50 ps a design run took 5 times as long and read 0.767 mV at
* ss_hot against 0.684 mV, and 0.001 mV at ff_cold in both.
.tran 50p 1.22u 0 500p

.control
set noaskquit
run

* Each drain 20 ns after every code change against its level 150 ns after
* it, the largest difference of any drain and any change.
let worst = 0
foreach change 1 2 3 4 5 6 7
  let t_change = 100n + ($change - 1)*160n
  let t_read = t_change + 20n
  let t_final = t_change + 150n
  foreach bit 0 1 2 3
    meas tran early find v(xcore.xbank.n$bit) at=$&t_read
    meas tran late find v(xcore.xbank.n$bit) at=$&t_final
    let miss = abs(early - late)
    if miss gt worst
      let worst = miss
    end
    unlet early late
  end
end
let settle_mv = worst*1000
echo "settle_mv = $&settle_mv"
.endc
.end
