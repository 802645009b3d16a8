v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 230 0 1 {name=p83 lab=det}
C {ipin.sym} -20 -700 0 0 {name=p2 lab=track_a}
C {ipin.sym} 1180 -700 0 0 {name=p42 lab=track_b}
C {ipin.sym} 2780 -700 0 0 {name=p118 lab=swap}
C {opin.sym} 1620 170 0 1 {name=p237 lab=inp}
C {opin.sym} 1920 170 0 1 {name=p245 lab=inn}
C {iopin.sym} 20 -730 0 1 {name=p3 lab=vdd}
C {iopin.sym} 20 -470 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M200 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -670 0 1 {name=p1 lab=track_a_late_n}
C {lab_pin.sym} 20 -700 0 1 {name=p4 lab=vdd}
T {turn-on delay, long L} 40 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M201 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -530 0 1 {name=p5 lab=track_a_late_n}
C {lab_pin.sym} -20 -500 0 0 {name=p6 lab=track_a}
C {lab_pin.sym} 20 -500 0 1 {name=p8 lab=vss}
T {logic, near minimum size} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M202 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -670 0 1 {name=p9 lab=track_a_late}
C {lab_pin.sym} 180 -700 0 0 {name=p10 lab=track_a_late_n}
C {lab_pin.sym} 220 -730 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 220 -700 0 1 {name=p12 lab=vdd}
T {logic, near minimum size} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M203 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -530 0 1 {name=p13 lab=track_a_late}
C {lab_pin.sym} 180 -500 0 0 {name=p14 lab=track_a_late_n}
C {lab_pin.sym} 220 -470 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=p16 lab=vss}
T {logic, near minimum size} 240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M204 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -670 0 1 {name=p17 lab=track_a_n}
C {lab_pin.sym} 380 -700 0 0 {name=p18 lab=track_a}
C {lab_pin.sym} 420 -730 0 1 {name=p19 lab=vdd}
C {lab_pin.sym} 420 -700 0 1 {name=p20 lab=vdd}
T {NAND of track and its late copy} 440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M205 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -670 0 1 {name=p21 lab=track_a_n}
C {lab_pin.sym} 580 -700 0 0 {name=p22 lab=track_a_late}
C {lab_pin.sym} 620 -730 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 620 -700 0 1 {name=p24 lab=vdd}
T {logic, near minimum size} 640 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M206 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -530 0 1 {name=p25 lab=track_a_n}
C {lab_pin.sym} 380 -500 0 0 {name=p26 lab=track_a}
C {lab_pin.sym} 420 -470 0 1 {name=p27 lab=track_a_mid}
C {lab_pin.sym} 420 -500 0 1 {name=p28 lab=vss}
T {logic, near minimum size} 440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M207 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -530 0 1 {name=p29 lab=track_a_mid}
C {lab_pin.sym} 580 -500 0 0 {name=p30 lab=track_a_late}
C {lab_pin.sym} 620 -470 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=p32 lab=vss}
T {logic, near minimum size} 640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M208 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -670 0 1 {name=p33 lab=track_a_on}
C {lab_pin.sym} 780 -700 0 0 {name=p34 lab=track_a_n}
C {lab_pin.sym} 820 -730 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 820 -700 0 1 {name=p36 lab=vdd}
T {nMOS switch drive} 840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M209 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -530 0 1 {name=p37 lab=track_a_on}
C {lab_pin.sym} 780 -500 0 0 {name=p38 lab=track_a_n}
C {lab_pin.sym} 820 -470 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 820 -500 0 1 {name=p40 lab=vss}
T {logic, near minimum size} 840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=M210 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -670 0 1 {name=p41 lab=track_b_late_n}
C {lab_pin.sym} 1220 -730 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 1220 -700 0 1 {name=p44 lab=vdd}
T {turn-on delay, long L} 1240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M211 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -530 0 1 {name=p45 lab=track_b_late_n}
C {lab_pin.sym} 1180 -500 0 0 {name=p46 lab=track_b}
C {lab_pin.sym} 1220 -470 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1220 -500 0 1 {name=p48 lab=vss}
T {logic, near minimum size} 1240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=M212 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -670 0 1 {name=p49 lab=track_b_late}
C {lab_pin.sym} 1380 -700 0 0 {name=p50 lab=track_b_late_n}
C {lab_pin.sym} 1420 -730 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 1420 -700 0 1 {name=p52 lab=vdd}
T {logic, near minimum size} 1440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=M213 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -530 0 1 {name=p53 lab=track_b_late}
C {lab_pin.sym} 1380 -500 0 0 {name=p54 lab=track_b_late_n}
C {lab_pin.sym} 1420 -470 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 1420 -500 0 1 {name=p56 lab=vss}
T {logic, near minimum size} 1440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=M214 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -670 0 1 {name=p57 lab=track_b_n}
C {lab_pin.sym} 1580 -700 0 0 {name=p58 lab=track_b}
C {lab_pin.sym} 1620 -730 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1620 -700 0 1 {name=p60 lab=vdd}
T {NAND of track and its late copy} 1640 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M215 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -670 0 1 {name=p61 lab=track_b_n}
C {lab_pin.sym} 1780 -700 0 0 {name=p62 lab=track_b_late}
C {lab_pin.sym} 1820 -730 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 1820 -700 0 1 {name=p64 lab=vdd}
T {logic, near minimum size} 1840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=M216 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -530 0 1 {name=p65 lab=track_b_n}
C {lab_pin.sym} 1580 -500 0 0 {name=p66 lab=track_b}
C {lab_pin.sym} 1620 -470 0 1 {name=p67 lab=track_b_mid}
C {lab_pin.sym} 1620 -500 0 1 {name=p68 lab=vss}
T {logic, near minimum size} 1640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=M217 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -530 0 1 {name=p69 lab=track_b_mid}
C {lab_pin.sym} 1780 -500 0 0 {name=p70 lab=track_b_late}
C {lab_pin.sym} 1820 -470 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1820 -500 0 1 {name=p72 lab=vss}
T {logic, near minimum size} 1840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=M218 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -670 0 1 {name=p73 lab=track_b_on}
C {lab_pin.sym} 1980 -700 0 0 {name=p74 lab=track_b_n}
C {lab_pin.sym} 2020 -730 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 2020 -700 0 1 {name=p76 lab=vdd}
T {nMOS switch drive} 2040 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=M219 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -530 0 1 {name=p77 lab=track_b_on}
C {lab_pin.sym} 1980 -500 0 0 {name=p78 lab=track_b_n}
C {lab_pin.sym} 2020 -470 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 2020 -500 0 1 {name=p80 lab=vss}
T {logic, near minimum size} 2040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=p81 lab=hold_a}
C {lab_pin.sym} -20 200 0 0 {name=p82 lab=track_a_on}
C {lab_pin.sym} 20 200 0 1 {name=p84 lab=vss}
T {track switch, wide for det near 0.5 V at ss_cold} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 430 0 1 {name=p85 lab=hold_a}
C {lab_pin.sym} -20 400 0 0 {name=p86 lab=track_a_n}
C {lab_pin.sym} 20 370 0 1 {name=p87 lab=det}
C {lab_pin.sym} 20 400 0 1 {name=p88 lab=vdd}
T {pMOS passes det near vdd} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=p89 lab=hold_a}
C {lab_pin.sym} 180 200 0 0 {name=p90 lab=track_a_n}
C {lab_pin.sym} 220 230 0 1 {name=p91 lab=hold_a}
C {lab_pin.sym} 220 200 0 1 {name=p92 lab=vss}
T {dummy, half size} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 1 {name=p93 lab=hold_a}
C {lab_pin.sym} 180 400 0 0 {name=p94 lab=track_a_on}
C {lab_pin.sym} 220 370 0 1 {name=p95 lab=hold_a}
C {lab_pin.sym} 220 400 0 1 {name=p96 lab=vdd}
T {dummy, half size} 240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 400 270 0 1 {name=p97 lab=hold_a}
C {lab_pin.sym} 400 330 0 1 {name=p98 lab=vss}
T {hold, 0.6 pF, 11 Cin, chain settles in 3 cycles} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 1 {name=p99 lab=hold_b}
C {lab_pin.sym} 780 200 0 0 {name=p100 lab=track_b_on}
C {lab_pin.sym} 820 230 0 1 {name=p101 lab=det}
C {lab_pin.sym} 820 200 0 1 {name=p102 lab=vss}
T {track switch, wide for det near 0.5 V at ss_cold} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M12 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 430 0 1 {name=p103 lab=hold_b}
C {lab_pin.sym} 780 400 0 0 {name=p104 lab=track_b_n}
C {lab_pin.sym} 820 370 0 1 {name=p105 lab=det}
C {lab_pin.sym} 820 400 0 1 {name=p106 lab=vdd}
T {pMOS passes det near vdd} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 1 {name=p107 lab=hold_b}
C {lab_pin.sym} 980 200 0 0 {name=p108 lab=track_b_n}
C {lab_pin.sym} 1020 230 0 1 {name=p109 lab=hold_b}
C {lab_pin.sym} 1020 200 0 1 {name=p110 lab=vss}
T {dummy, half size} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 430 0 1 {name=p111 lab=hold_b}
C {lab_pin.sym} 980 400 0 0 {name=p112 lab=track_b_on}
C {lab_pin.sym} 1020 370 0 1 {name=p113 lab=hold_b}
C {lab_pin.sym} 1020 400 0 1 {name=p114 lab=vdd}
T {dummy, half size} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1200 270 0 1 {name=p115 lab=hold_b}
C {lab_pin.sym} 1200 330 0 1 {name=p116 lab=vss}
T {hold, 0.6 pF, 11 Cin, chain settles in 3 cycles} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -700 0 0 {name=M100 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -670 0 1 {name=p117 lab=swap_1}
C {lab_pin.sym} 2820 -730 0 1 {name=p119 lab=vdd}
C {lab_pin.sym} 2820 -700 0 1 {name=p120 lab=vdd}
T {slow delay, long L} 2840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -500 0 0 {name=M101 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -530 0 1 {name=p121 lab=swap_1}
C {lab_pin.sym} 2780 -500 0 0 {name=p122 lab=swap}
C {lab_pin.sym} 2820 -470 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 2820 -500 0 1 {name=p124 lab=vss}
T {logic, near minimum size} 2840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=M102 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -670 0 1 {name=p125 lab=swap_2}
C {lab_pin.sym} 2980 -700 0 0 {name=p126 lab=swap_1}
C {lab_pin.sym} 3020 -730 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 3020 -700 0 1 {name=p128 lab=vdd}
T {slow delay, long L} 3040 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=M103 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -530 0 1 {name=p129 lab=swap_2}
C {lab_pin.sym} 2980 -500 0 0 {name=p130 lab=swap_1}
C {lab_pin.sym} 3020 -470 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 3020 -500 0 1 {name=p132 lab=vss}
T {logic, near minimum size} 3040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -700 0 0 {name=M104 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -670 0 1 {name=p133 lab=swap_3}
C {lab_pin.sym} 3180 -700 0 0 {name=p134 lab=swap_2}
C {lab_pin.sym} 3220 -730 0 1 {name=p135 lab=vdd}
C {lab_pin.sym} 3220 -700 0 1 {name=p136 lab=vdd}
T {slow delay, long L} 3240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -500 0 0 {name=M105 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -530 0 1 {name=p137 lab=swap_3}
C {lab_pin.sym} 3180 -500 0 0 {name=p138 lab=swap_2}
C {lab_pin.sym} 3220 -470 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 3220 -500 0 1 {name=p140 lab=vss}
T {logic, near minimum size} 3240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -700 0 0 {name=M106 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -670 0 1 {name=p141 lab=swap_d}
C {lab_pin.sym} 3380 -700 0 0 {name=p142 lab=swap_3}
C {lab_pin.sym} 3420 -730 0 1 {name=p143 lab=vdd}
C {lab_pin.sym} 3420 -700 0 1 {name=p144 lab=vdd}
T {slow delay, long L} 3440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -500 0 0 {name=M107 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -530 0 1 {name=p145 lab=swap_d}
C {lab_pin.sym} 3380 -500 0 0 {name=p146 lab=swap_3}
C {lab_pin.sym} 3420 -470 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 3420 -500 0 1 {name=p148 lab=vss}
T {logic, near minimum size} 3440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -700 0 0 {name=M108 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -670 0 1 {name=p149 lab=swap_d_n}
C {lab_pin.sym} 3580 -700 0 0 {name=p150 lab=swap_d}
C {lab_pin.sym} 3620 -730 0 1 {name=p151 lab=vdd}
C {lab_pin.sym} 3620 -700 0 1 {name=p152 lab=vdd}
T {logic, near minimum size} 3640 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -530 0 1 {name=p153 lab=swap_d_n}
C {lab_pin.sym} 3580 -500 0 0 {name=p154 lab=swap_d}
C {lab_pin.sym} 3620 -470 0 1 {name=p155 lab=vss}
C {lab_pin.sym} 3620 -500 0 1 {name=p156 lab=vss}
T {logic, near minimum size} 3640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -700 0 0 {name=M110 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -670 0 1 {name=p157 lab=gap_1}
C {lab_pin.sym} 3780 -700 0 0 {name=p158 lab=swap_d_n}
C {lab_pin.sym} 3820 -730 0 1 {name=p159 lab=vdd}
C {lab_pin.sym} 3820 -700 0 1 {name=p160 lab=vdd}
T {dead time, long L} 3840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -500 0 0 {name=M111 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -530 0 1 {name=p161 lab=gap_1}
C {lab_pin.sym} 3780 -500 0 0 {name=p162 lab=swap_d_n}
C {lab_pin.sym} 3820 -470 0 1 {name=p163 lab=vss}
C {lab_pin.sym} 3820 -500 0 1 {name=p164 lab=vss}
T {logic, near minimum size} 3840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -700 0 0 {name=M112 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -670 0 1 {name=p165 lab=gap_2}
C {lab_pin.sym} 3980 -700 0 0 {name=p166 lab=gap_1}
C {lab_pin.sym} 4020 -730 0 1 {name=p167 lab=vdd}
C {lab_pin.sym} 4020 -700 0 1 {name=p168 lab=vdd}
T {dead time, long L} 4040 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -500 0 0 {name=M113 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -530 0 1 {name=p169 lab=gap_2}
C {lab_pin.sym} 3980 -500 0 0 {name=p170 lab=gap_1}
C {lab_pin.sym} 4020 -470 0 1 {name=p171 lab=vss}
C {lab_pin.sym} 4020 -500 0 1 {name=p172 lab=vss}
T {logic, near minimum size} 4040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -700 0 0 {name=M114 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -670 0 1 {name=p173 lab=swap_late}
C {lab_pin.sym} 4180 -700 0 0 {name=p174 lab=gap_2}
C {lab_pin.sym} 4220 -730 0 1 {name=p175 lab=vdd}
C {lab_pin.sym} 4220 -700 0 1 {name=p176 lab=vdd}
T {dead time, long L} 4240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -500 0 0 {name=M115 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -530 0 1 {name=p177 lab=swap_late}
C {lab_pin.sym} 4180 -500 0 0 {name=p178 lab=gap_2}
C {lab_pin.sym} 4220 -470 0 1 {name=p179 lab=vss}
C {lab_pin.sym} 4220 -500 0 1 {name=p180 lab=vss}
T {logic, near minimum size} 4240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -700 0 0 {name=M116 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 -670 0 1 {name=p181 lab=swap_late_n}
C {lab_pin.sym} 4380 -700 0 0 {name=p182 lab=swap_late}
C {lab_pin.sym} 4420 -730 0 1 {name=p183 lab=vdd}
C {lab_pin.sym} 4420 -700 0 1 {name=p184 lab=vdd}
T {logic, near minimum size} 4440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -500 0 0 {name=M117 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 -530 0 1 {name=p185 lab=swap_late_n}
C {lab_pin.sym} 4380 -500 0 0 {name=p186 lab=swap_late}
C {lab_pin.sym} 4420 -470 0 1 {name=p187 lab=vss}
C {lab_pin.sym} 4420 -500 0 1 {name=p188 lab=vss}
T {logic, near minimum size} 4440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M118 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -270 0 1 {name=p189 lab=order_0_mid}
C {lab_pin.sym} 2780 -300 0 0 {name=p190 lab=swap_d}
C {lab_pin.sym} 2820 -330 0 1 {name=p191 lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=p192 lab=vdd}
T {logic, near minimum size} 2840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M119 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -70 0 1 {name=p193 lab=order_0}
C {lab_pin.sym} 2780 -100 0 0 {name=p194 lab=swap_late}
C {lab_pin.sym} 2820 -130 0 1 {name=p195 lab=order_0_mid}
C {lab_pin.sym} 2820 -100 0 1 {name=p196 lab=vdd}
T {logic, near minimum size} 2840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=M120 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -130 0 1 {name=p197 lab=order_0}
C {lab_pin.sym} 2980 -100 0 0 {name=p198 lab=swap_d}
C {lab_pin.sym} 3020 -70 0 1 {name=p199 lab=vss}
C {lab_pin.sym} 3020 -100 0 1 {name=p200 lab=vss}
T {logic, near minimum size} 3040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M121 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 70 0 1 {name=p201 lab=order_0}
C {lab_pin.sym} 2980 100 0 0 {name=p202 lab=swap_late}
C {lab_pin.sym} 3020 130 0 1 {name=p203 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=p204 lab=vss}
T {logic, near minimum size} 3040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M122 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 330 0 1 {name=p205 lab=order_0_n}
C {lab_pin.sym} 2780 300 0 0 {name=p206 lab=order_0}
C {lab_pin.sym} 2820 270 0 1 {name=p207 lab=vdd}
C {lab_pin.sym} 2820 300 0 1 {name=p208 lab=vdd}
T {logic, near minimum size} 2840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M123 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 470 0 1 {name=p209 lab=order_0_n}
C {lab_pin.sym} 2780 500 0 0 {name=p210 lab=order_0}
C {lab_pin.sym} 2820 530 0 1 {name=p211 lab=vss}
C {lab_pin.sym} 2820 500 0 1 {name=p212 lab=vss}
T {logic, near minimum size} 2840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M124 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -270 0 1 {name=p213 lab=order_1_mid}
C {lab_pin.sym} 3180 -300 0 0 {name=p214 lab=swap_d_n}
C {lab_pin.sym} 3220 -330 0 1 {name=p215 lab=vdd}
C {lab_pin.sym} 3220 -300 0 1 {name=p216 lab=vdd}
T {logic, near minimum size} 3240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=M125 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -70 0 1 {name=p217 lab=order_1}
C {lab_pin.sym} 3180 -100 0 0 {name=p218 lab=swap_late_n}
C {lab_pin.sym} 3220 -130 0 1 {name=p219 lab=order_1_mid}
C {lab_pin.sym} 3220 -100 0 1 {name=p220 lab=vdd}
T {logic, near minimum size} 3240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -100 0 0 {name=M126 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -130 0 1 {name=p221 lab=order_1}
C {lab_pin.sym} 3380 -100 0 0 {name=p222 lab=swap_d_n}
C {lab_pin.sym} 3420 -70 0 1 {name=p223 lab=vss}
C {lab_pin.sym} 3420 -100 0 1 {name=p224 lab=vss}
T {logic, near minimum size} 3440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=M127 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 70 0 1 {name=p225 lab=order_1}
C {lab_pin.sym} 3380 100 0 0 {name=p226 lab=swap_late_n}
C {lab_pin.sym} 3420 130 0 1 {name=p227 lab=vss}
C {lab_pin.sym} 3420 100 0 1 {name=p228 lab=vss}
T {logic, near minimum size} 3440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M128 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 330 0 1 {name=p229 lab=order_1_n}
C {lab_pin.sym} 3180 300 0 0 {name=p230 lab=order_1}
C {lab_pin.sym} 3220 270 0 1 {name=p231 lab=vdd}
C {lab_pin.sym} 3220 300 0 1 {name=p232 lab=vdd}
T {logic, near minimum size} 3240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=M129 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 470 0 1 {name=p233 lab=order_1_n}
C {lab_pin.sym} 3180 500 0 0 {name=p234 lab=order_1}
C {lab_pin.sym} 3220 530 0 1 {name=p235 lab=vss}
C {lab_pin.sym} 3220 500 0 1 {name=p236 lab=vss}
T {logic, near minimum size} 3240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 200 0 0 {name=p238 lab=order_0}
C {lab_pin.sym} 1620 230 0 1 {name=p239 lab=hold_a}
C {lab_pin.sym} 1620 200 0 1 {name=p240 lab=vss}
T {swap switch, on at det 0.5 V} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 430 0 1 {name=p241 lab=inp}
C {lab_pin.sym} 1580 400 0 0 {name=p242 lab=order_0_n}
C {lab_pin.sym} 1620 370 0 1 {name=p243 lab=hold_a}
C {lab_pin.sym} 1620 400 0 1 {name=p244 lab=vdd}
T {swap switch, on at det 0.5 V} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 200 0 0 {name=p246 lab=order_0}
C {lab_pin.sym} 1920 230 0 1 {name=p247 lab=hold_b}
C {lab_pin.sym} 1920 200 0 1 {name=p248 lab=vss}
T {swap switch, on at det 0.5 V} 1940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 430 0 1 {name=p249 lab=inn}
C {lab_pin.sym} 1880 400 0 0 {name=p250 lab=order_0_n}
C {lab_pin.sym} 1920 370 0 1 {name=p251 lab=hold_b}
C {lab_pin.sym} 1920 400 0 1 {name=p252 lab=vdd}
T {swap switch, on at det 0.5 V} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 1 {name=p253 lab=inp}
C {lab_pin.sym} 2180 200 0 0 {name=p254 lab=order_1}
C {lab_pin.sym} 2220 230 0 1 {name=p255 lab=hold_b}
C {lab_pin.sym} 2220 200 0 1 {name=p256 lab=vss}
T {swap switch, on at det 0.5 V} 2240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 430 0 1 {name=p257 lab=inp}
C {lab_pin.sym} 2180 400 0 0 {name=p258 lab=order_1_n}
C {lab_pin.sym} 2220 370 0 1 {name=p259 lab=hold_b}
C {lab_pin.sym} 2220 400 0 1 {name=p260 lab=vdd}
T {swap switch, on at det 0.5 V} 2240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 170 0 1 {name=p261 lab=inn}
C {lab_pin.sym} 2480 200 0 0 {name=p262 lab=order_1}
C {lab_pin.sym} 2520 230 0 1 {name=p263 lab=hold_a}
C {lab_pin.sym} 2520 200 0 1 {name=p264 lab=vss}
T {swap switch, on at det 0.5 V} 2540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=M22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 430 0 1 {name=p265 lab=inn}
C {lab_pin.sym} 2480 400 0 0 {name=p266 lab=order_1_n}
C {lab_pin.sym} 2520 370 0 1 {name=p267 lab=hold_a}
C {lab_pin.sym} 2520 400 0 1 {name=p268 lab=vdd}
T {swap switch, on at det 0.5 V} 2540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=p269 lab=gap_1}
C {lab_pin.sym} 0 830 0 1 {name=p270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=p271 lab=gap_2}
C {lab_pin.sym} 120 830 0 1 {name=p272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW3 model=cparasitic C=6.5f spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=p273 lab=hold_a}
C {lab_pin.sym} 240 830 0 1 {name=p274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 800 0 0 {name=CW4 model=cparasitic C=6.5f spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=p275 lab=hold_b}
C {lab_pin.sym} 360 830 0 1 {name=p276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=p277 lab=inn}
C {lab_pin.sym} 480 830 0 1 {name=p278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=p279 lab=inp}
C {lab_pin.sym} 600 830 0 1 {name=p280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW7 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=p281 lab=order_0}
C {lab_pin.sym} 720 830 0 1 {name=p282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=p283 lab=order_0_mid}
C {lab_pin.sym} 840 830 0 1 {name=p284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=p285 lab=order_0_n}
C {lab_pin.sym} 960 830 0 1 {name=p286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CW10 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=p287 lab=order_1}
C {lab_pin.sym} 1080 830 0 1 {name=p288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=p289 lab=order_1_mid}
C {lab_pin.sym} 0 990 0 1 {name=p290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 960 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=p291 lab=order_1_n}
C {lab_pin.sym} 120 990 0 1 {name=p292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 960 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=p293 lab=swap_1}
C {lab_pin.sym} 240 990 0 1 {name=p294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 960 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 930 0 1 {name=p295 lab=swap_2}
C {lab_pin.sym} 360 990 0 1 {name=p296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 960 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=p297 lab=swap_3}
C {lab_pin.sym} 480 990 0 1 {name=p298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=CW16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 930 0 1 {name=p299 lab=swap_d}
C {lab_pin.sym} 600 990 0 1 {name=p300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 960 0 0 {name=CW17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=p301 lab=swap_d_n}
C {lab_pin.sym} 720 990 0 1 {name=p302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 960 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 840 930 0 1 {name=p303 lab=swap_late}
C {lab_pin.sym} 840 990 0 1 {name=p304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=p305 lab=swap_late_n}
C {lab_pin.sym} 960 990 0 1 {name=p306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 960 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 930 0 1 {name=p307 lab=track_a_late}
C {lab_pin.sym} 1080 990 0 1 {name=p308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=CW21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1090 0 1 {name=p309 lab=track_a_late_n}
C {lab_pin.sym} 0 1150 0 1 {name=p310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1120 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 1090 0 1 {name=p311 lab=track_a_mid}
C {lab_pin.sym} 120 1150 0 1 {name=p312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1120 0 0 {name=CW23 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 240 1090 0 1 {name=p313 lab=track_a_n}
C {lab_pin.sym} 240 1150 0 1 {name=p314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1120 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1090 0 1 {name=p315 lab=track_a_on}
C {lab_pin.sym} 360 1150 0 1 {name=p316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1120 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 1090 0 1 {name=p317 lab=track_b_late}
C {lab_pin.sym} 480 1150 0 1 {name=p318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1120 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1090 0 1 {name=p319 lab=track_b_late_n}
C {lab_pin.sym} 600 1150 0 1 {name=p320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1120 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=p321 lab=track_b_mid}
C {lab_pin.sym} 720 1150 0 1 {name=p322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1120 0 0 {name=CW28 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 840 1090 0 1 {name=p323 lab=track_b_n}
C {lab_pin.sym} 840 1150 0 1 {name=p324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1120 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 1090 0 1 {name=p325 lab=track_b_on}
C {lab_pin.sym} 960 1150 0 1 {name=p326 lab=vss}
T {track gates, break before make} 0 -900 0 0 0.3 0.3 {}
T {hold A and B} 0 0 0 0 0.3 0.3 {}
T {swap network} 1600 0 0 0 0.3 0.3 {}
T {swap delay, break before make} 2800 -900 0 0 0.3 0.3 {}
T {typed out by ../scripts/schematics/sampler.tcl} 0 -1200 0 0 0.3 0.3 {}
