v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 190 fF, 15 in a 4x4 centroid} 0 -110 0 0 0.2 0.2 {}
T {bit 0: 1 unit, 1: 2, 2: 4, 3: 8} 0 -90 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=code3}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=code2}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=code1}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=code0}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cu1 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n0}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=Cu2 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cu3 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cu4 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cu5 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cu6 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cu7 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cu8 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cu9 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cu10 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cu11 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Cu12 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cu13 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cu14 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l28 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cu15 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=n3}
T {switch in series with each unit} 0 190 0 0 0.2 0.2 {}
T {40 um a unit, so Ron 16 ohm, Q about 24} 0 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=code0}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=n0}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=16.7p ad=15.2p ps=96.68u pd=86.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=code1}
C {lab_pin.sym} 220 270 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 220 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=31.9p ad=30.4p ps=182.76u pd=172.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=code2}
C {lab_pin.sym} 420 270 0 1 {name=l40 lab=n2}
C {lab_pin.sym} 420 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=62.3p ad=60.8p ps=354.92u pd=344.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 300 0 0 {name=l43 lab=code3}
C {lab_pin.sym} 620 270 0 1 {name=l44 lab=n3}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l46 lab=vss}
T {off drains pulled to vdd by the code bit, 1.3 kohm for bit 3} 0 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP0 l=0.26u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=code0}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=n0}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=code1}
C {lab_pin.sym} 220 570 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 220 600 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=code2}
C {lab_pin.sym} 420 570 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 420 600 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=code3}
C {lab_pin.sym} 620 570 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l61 lab=n3}
C {lab_pin.sym} 620 600 0 1 {name=l62 lab=vdd}
T {fixed tank C, code 0 near 2.85 GHz with the wiring} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=Cf model=cap_cmim w=41.5e-6 l=41.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1000 330 0 0 {name=l64 lab=vss}
