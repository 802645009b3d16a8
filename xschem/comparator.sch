v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 0 0 0 {name=p2 lab=inp}
C {ipin.sym} 380 0 0 0 {name=p6 lab=inn}
C {ipin.sym} 180 200 0 0 {name=p10 lab=strobe}
C {opin.sym} 1820 -370 0 1 {name=p77 lab=decide}
C {iopin.sym} 20 -430 0 1 {name=p23 lab=vdd}
C {iopin.sym} 20 0 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=xp}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=tail}
T {input pair, area for 1.3 mV offset} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=p5 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=p7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=p8 lab=vss}
T {input pair, area for 1.3 mV offset} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 220 230 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=p12 lab=vss}
T {weak tail for preamp gain} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=p13 lab=out_n}
C {lab_pin.sym} -20 -200 0 0 {name=p14 lab=out_p}
C {lab_pin.sym} 20 -170 0 1 {name=p15 lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=p16 lab=vss}
T {latch nMOS, area for offset} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=p17 lab=out_p}
C {lab_pin.sym} 380 -200 0 0 {name=p18 lab=out_n}
C {lab_pin.sym} 420 -170 0 1 {name=p19 lab=xn}
C {lab_pin.sym} 420 -200 0 1 {name=p20 lab=vss}
T {latch nMOS, area for offset} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 1 {name=p21 lab=out_n}
C {lab_pin.sym} -20 -400 0 0 {name=p22 lab=out_p}
C {lab_pin.sym} 20 -400 0 1 {name=p24 lab=vdd}
T {latch pMOS} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -370 0 1 {name=p25 lab=out_p}
C {lab_pin.sym} 380 -400 0 0 {name=p26 lab=out_n}
C {lab_pin.sym} 420 -430 0 1 {name=p27 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=p28 lab=vdd}
T {latch pMOS} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -370 0 1 {name=p29 lab=out_n}
C {lab_pin.sym} -320 -400 0 0 {name=p30 lab=strobe}
C {lab_pin.sym} -280 -430 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} -280 -400 0 1 {name=p32 lab=vdd}
T {precharge} -260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -370 0 1 {name=p33 lab=out_p}
C {lab_pin.sym} 680 -400 0 0 {name=p34 lab=strobe}
C {lab_pin.sym} 720 -430 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=p36 lab=vdd}
T {precharge} 740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -70 0 1 {name=p37 lab=xp}
C {lab_pin.sym} -320 -100 0 0 {name=p38 lab=strobe}
C {lab_pin.sym} -280 -130 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} -280 -100 0 1 {name=p40 lab=vdd}
T {precharge} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -70 0 1 {name=p41 lab=xn}
C {lab_pin.sym} 680 -100 0 0 {name=p42 lab=strobe}
C {lab_pin.sym} 720 -130 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=p44 lab=vdd}
T {precharge} 740 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=p45 lab=set_b}
C {lab_pin.sym} 880 -200 0 0 {name=p46 lab=out_n}
C {lab_pin.sym} 920 -170 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=p48 lab=vss}
T {buffer, equal load} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -370 0 1 {name=p49 lab=set_b}
C {lab_pin.sym} 880 -400 0 0 {name=p50 lab=out_n}
C {lab_pin.sym} 920 -430 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=p52 lab=vdd}
T {logic, near minimum size} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -230 0 1 {name=p53 lab=reset_b}
C {lab_pin.sym} 1080 -200 0 0 {name=p54 lab=out_p}
C {lab_pin.sym} 1120 -170 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=p56 lab=vss}
T {buffer, equal load} 1140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -370 0 1 {name=p57 lab=reset_b}
C {lab_pin.sym} 1080 -400 0 0 {name=p58 lab=out_p}
C {lab_pin.sym} 1120 -430 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=p60 lab=vdd}
T {logic, near minimum size} 1140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M15 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2516p ad=0.2516p ps=2.16u pd=2.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -230 0 1 {name=p61 lab=set_n}
C {lab_pin.sym} 1280 -200 0 0 {name=p62 lab=set_b}
C {lab_pin.sym} 1320 -170 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=p64 lab=vss}
T {logic, near minimum size} 1340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M16 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -370 0 1 {name=p65 lab=set_n}
C {lab_pin.sym} 1280 -400 0 0 {name=p66 lab=set_b}
C {lab_pin.sym} 1320 -430 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=p68 lab=vdd}
T {logic, near minimum size} 1340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2516p ad=0.2516p ps=2.16u pd=2.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -230 0 1 {name=p69 lab=reset_n}
C {lab_pin.sym} 1480 -200 0 0 {name=p70 lab=reset_b}
C {lab_pin.sym} 1520 -170 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=p72 lab=vss}
T {logic, near minimum size} 1540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M18 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -370 0 1 {name=p73 lab=reset_n}
C {lab_pin.sym} 1480 -400 0 0 {name=p74 lab=reset_b}
C {lab_pin.sym} 1520 -430 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 1520 -400 0 1 {name=p76 lab=vdd}
T {logic, near minimum size} 1540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M19 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 -400 0 0 {name=p78 lab=set_n}
C {lab_pin.sym} 1820 -430 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=p80 lab=vdd}
T {logic, near minimum size} 1840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M20 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -370 0 1 {name=p81 lab=decide}
C {lab_pin.sym} 1980 -400 0 0 {name=p82 lab=decide_n}
C {lab_pin.sym} 2020 -430 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=p84 lab=vdd}
T {logic, near minimum size} 2040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 1 {name=p85 lab=decide}
C {lab_pin.sym} 1780 -200 0 0 {name=p86 lab=decide_n}
C {lab_pin.sym} 1820 -170 0 1 {name=p87 lab=set_mid}
C {lab_pin.sym} 1820 -200 0 1 {name=p88 lab=vss}
T {logic, near minimum size} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 1 {name=p89 lab=set_mid}
C {lab_pin.sym} 1780 0 0 0 {name=p90 lab=set_n}
C {lab_pin.sym} 1820 30 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=p92 lab=vss}
T {logic, near minimum size} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -370 0 1 {name=p93 lab=decide_n}
C {lab_pin.sym} 2280 -400 0 0 {name=p94 lab=reset_n}
C {lab_pin.sym} 2320 -430 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 2320 -400 0 1 {name=p96 lab=vdd}
T {logic, near minimum size} 2340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M24 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -370 0 1 {name=p97 lab=decide_n}
C {lab_pin.sym} 2480 -400 0 0 {name=p98 lab=decide}
C {lab_pin.sym} 2520 -430 0 1 {name=p99 lab=vdd}
C {lab_pin.sym} 2520 -400 0 1 {name=p100 lab=vdd}
T {logic, near minimum size} 2540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -230 0 1 {name=p101 lab=decide_n}
C {lab_pin.sym} 2280 -200 0 0 {name=p102 lab=decide}
C {lab_pin.sym} 2320 -170 0 1 {name=p103 lab=reset_mid}
C {lab_pin.sym} 2320 -200 0 1 {name=p104 lab=vss}
T {logic, near minimum size} 2340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -30 0 1 {name=p105 lab=reset_mid}
C {lab_pin.sym} 2280 0 0 0 {name=p106 lab=reset_n}
C {lab_pin.sym} 2320 30 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=p108 lab=vss}
T {logic, near minimum size} 2340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=p109 lab=decide}
C {lab_pin.sym} 0 530 0 1 {name=p110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 500 0 0 {name=CW2 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=p111 lab=decide_n}
C {lab_pin.sym} 120 530 0 1 {name=p112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 500 0 0 {name=CW3 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=p113 lab=out_n}
C {lab_pin.sym} 240 530 0 1 {name=p114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 500 0 0 {name=CW4 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=p115 lab=out_p}
C {lab_pin.sym} 360 530 0 1 {name=p116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=p117 lab=reset_b}
C {lab_pin.sym} 480 530 0 1 {name=p118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=p119 lab=reset_mid}
C {lab_pin.sym} 600 530 0 1 {name=p120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 500 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=p121 lab=reset_n}
C {lab_pin.sym} 720 530 0 1 {name=p122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 500 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 470 0 1 {name=p123 lab=set_b}
C {lab_pin.sym} 840 530 0 1 {name=p124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 500 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=p125 lab=set_mid}
C {lab_pin.sym} 960 530 0 1 {name=p126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 500 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 470 0 1 {name=p127 lab=set_n}
C {lab_pin.sym} 1080 530 0 1 {name=p128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CW11 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=p129 lab=tail}
C {lab_pin.sym} 0 690 0 1 {name=p130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 660 0 0 {name=CW12 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=p131 lab=xn}
C {lab_pin.sym} 120 690 0 1 {name=p132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 660 0 0 {name=CW13 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 240 630 0 1 {name=p133 lab=xp}
C {lab_pin.sym} 240 690 0 1 {name=p134 lab=vss}
T {StrongARM latch} 0 -600 0 0 0.3 0.3 {}
T {output buffers} 900 -600 0 0 0.3 0.3 {}
T {NAND SR latch} 1800 -600 0 0 0.3 0.3 {}
T {typed out by ../scripts/schematics/comparator.tcl} 0 -1200 0 0 0.3 0.3 {}
