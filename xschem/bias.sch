v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one 4.4 um finger of M1, so 1:50} -40 -110 0 0 0.2 0.2 {}
T {mirror decoupling} 160 -110 0 0 0.2 0.2 {}
T {R_B 24k, noise 0.15 dB} 360 -110 0 0 0.2 0.2 {}
T {R_B Cdc settles in 0.4 us} 360 -90 0 0 0.2 0.2 {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -100 -170 0 0 {name=p2 lab=gate}
C {iopin.sym} -100 -110 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.496p ad=1.496p ps=9.48u pd=9.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cdec model=cap_cmim w=36.3e-6 l=36.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RB w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=gate}
