v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC block, reactance taken into Lg} -60 -110 0 0 0.2 0.2 {}
T {input device, W near noise optimum} 160 -110 0 0 0.2 0.2 {}
T {4.4 um unit finger, shared with bias} 160 -90 0 0 0.2 0.2 {}
T {two halves as drawn, the RF model adds its gate resistance per instance} 160 130 0 0 0.2 0.2 {}
T {gate-source, lowers input Q} -60 130 0 0 0.2 0.2 {}
T {cascode, smaller W for less tank C} 380 -110 0 0 0.2 0.2 {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=rf_g}
C {iopin.sym} -100 -170 0 0 {name=p2 lab=gate}
C {opin.sym} -100 -140 0 0 {name=p3 lab=out}
C {iopin.sym} -60 -200 0 0 {name=p4 lab=src}
C {iopin.sym} -60 -170 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 -140 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cdc model=cap_cmim w=44.5e-6 l=44.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_g}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1a l=0.13u w=110u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X as=21.56p ad=21.56p ps=124.2u pd=124.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=mid}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=src}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M1b l=0.13u w=110u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X as=21.56p ad=21.56p ps=124.2u pd=124.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 220 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 220 190 0 1 {name=l12 lab=mid}
C {lab_pin.sym} 220 250 0 1 {name=l13 lab=src}
C {lab_pin.sym} 220 220 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cex model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 0 250 0 0 {name=l16 lab=src}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=176u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=34.76p ad=33.44p ps=200.6u pd=191.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
