v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {square-law RF detector, det falls as the level rises} -40 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 30 0 0 {name=p1 lab=in}
C {opin.sym} 800 30 0 0 {name=p2 lab=det}
C {iopin.sym} 600 -30 0 0 {name=p3 lab=vdd}
C {iopin.sym} 220 30 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p5 lab=g}
T {coupling, twice the area for twice M1, gate sees 0.9 of in} -120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=g}
C {lab_pin.sym} 220 0 0 1 {name=p7 lab=vss}
T {detector, wide for weak inversion, twice the swing current for half the load} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R2 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=p8 lab=bias}
C {lab_pin.sym} 100 130 0 0 {name=p9 lab=g}
T {gate feed, short for fast recovery} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 200 0 0 {name=p10 lab=bias}
C {lab_pin.sym} 320 170 0 1 {name=p11 lab=bias}
C {lab_pin.sym} 320 230 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=p13 lab=vss}
T {bias diode, eight M1 fingers, stiff so the gate recovers in a few ns} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R1 w=0.5e-6 l=25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=p15 lab=bias}
T {bias feed, about 12 uA} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=p16 lab=bias}
C {lab_pin.sym} 500 130 0 0 {name=p17 lab=vss}
T {bias decoupling} 520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 30 0 0 {name=p18 lab=dn}
T {load, 7.75k, half the first cut for a hold chain near 10 ns} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=p19 lab=dn}
C {lab_pin.sym} 700 30 0 0 {name=p20 lab=vss}
T {filter, takes the RF current ahead of R4} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C4 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=p25 lab=g}
C {lab_pin.sym} 1000 30 0 0 {name=p26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C5 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=p27 lab=bias}
C {lab_pin.sym} 1100 30 0 0 {name=p28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C6 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p29 lab=det}
C {lab_pin.sym} 1200 30 0 0 {name=p30 lab=vss}
T {wire loads} 1000 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=p31 lab=dn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p32 lab=dn}
T {output, 1k, with the hold switch a second pole that keeps the RF off the holds} 820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C7 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=p33 lab=dn}
C {lab_pin.sym} 1300 30 0 0 {name=p34 lab=vss}
