v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 230 0 1 {name=p19 lab=det}
C {ipin.sym} -20 -300 0 0 {name=p2 lab=track_a}
C {ipin.sym} 180 -300 0 0 {name=p10 lab=track_b}
C {ipin.sym} 2780 -700 0 0 {name=p54 lab=swap}
C {opin.sym} 1620 170 0 1 {name=p173 lab=inp}
C {opin.sym} 1920 170 0 1 {name=p181 lab=inn}
C {iopin.sym} 20 -330 0 1 {name=p3 lab=vdd}
C {iopin.sym} 20 -70 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=track_a_n}
C {lab_pin.sym} 20 -300 0 1 {name=p4 lab=vdd}
T {logic, near minimum size} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=p5 lab=track_a_n}
C {lab_pin.sym} -20 -100 0 0 {name=p6 lab=track_a}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vss}
T {logic, near minimum size} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -270 0 1 {name=p9 lab=track_b_n}
C {lab_pin.sym} 220 -330 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=p12 lab=vdd}
T {logic, near minimum size} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -130 0 1 {name=p13 lab=track_b_n}
C {lab_pin.sym} 180 -100 0 0 {name=p14 lab=track_b}
C {lab_pin.sym} 220 -70 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=p16 lab=vss}
T {logic, near minimum size} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=p17 lab=hold_a}
C {lab_pin.sym} -20 200 0 0 {name=p18 lab=track_a}
C {lab_pin.sym} 20 200 0 1 {name=p20 lab=vss}
T {track switch, wide for overdrive at mid-rail} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 430 0 1 {name=p21 lab=hold_a}
C {lab_pin.sym} -20 400 0 0 {name=p22 lab=track_a_n}
C {lab_pin.sym} 20 370 0 1 {name=p23 lab=det}
C {lab_pin.sym} 20 400 0 1 {name=p24 lab=vdd}
T {pMOS passes det near vdd} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=p25 lab=hold_a}
C {lab_pin.sym} 180 200 0 0 {name=p26 lab=track_a_n}
C {lab_pin.sym} 220 230 0 1 {name=p27 lab=hold_a}
C {lab_pin.sym} 220 200 0 1 {name=p28 lab=vss}
T {dummy, half size} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 1 {name=p29 lab=hold_a}
C {lab_pin.sym} 180 400 0 0 {name=p30 lab=track_a}
C {lab_pin.sym} 220 370 0 1 {name=p31 lab=hold_a}
C {lab_pin.sym} 220 400 0 1 {name=p32 lab=vdd}
T {dummy, half size} 240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 400 270 0 1 {name=p33 lab=hold_a}
C {lab_pin.sym} 400 330 0 1 {name=p34 lab=vss}
T {hold, 0.6 pF, 11 Cin, chain settles in 3 cycles} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 1 {name=p35 lab=hold_b}
C {lab_pin.sym} 780 200 0 0 {name=p36 lab=track_b}
C {lab_pin.sym} 820 230 0 1 {name=p37 lab=det}
C {lab_pin.sym} 820 200 0 1 {name=p38 lab=vss}
T {track switch, wide for overdrive at mid-rail} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 430 0 1 {name=p39 lab=hold_b}
C {lab_pin.sym} 780 400 0 0 {name=p40 lab=track_b_n}
C {lab_pin.sym} 820 370 0 1 {name=p41 lab=det}
C {lab_pin.sym} 820 400 0 1 {name=p42 lab=vdd}
T {pMOS passes det near vdd} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 1 {name=p43 lab=hold_b}
C {lab_pin.sym} 980 200 0 0 {name=p44 lab=track_b_n}
C {lab_pin.sym} 1020 230 0 1 {name=p45 lab=hold_b}
C {lab_pin.sym} 1020 200 0 1 {name=p46 lab=vss}
T {dummy, half size} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 430 0 1 {name=p47 lab=hold_b}
C {lab_pin.sym} 980 400 0 0 {name=p48 lab=track_b}
C {lab_pin.sym} 1020 370 0 1 {name=p49 lab=hold_b}
C {lab_pin.sym} 1020 400 0 1 {name=p50 lab=vdd}
T {dummy, half size} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1200 270 0 1 {name=p51 lab=hold_b}
C {lab_pin.sym} 1200 330 0 1 {name=p52 lab=vss}
T {hold, 0.6 pF, 11 Cin, chain settles in 3 cycles} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -700 0 0 {name=M100 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -670 0 1 {name=p53 lab=swap_1}
C {lab_pin.sym} 2820 -730 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 2820 -700 0 1 {name=p56 lab=vdd}
T {slow delay, long L} 2840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -500 0 0 {name=M101 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -530 0 1 {name=p57 lab=swap_1}
C {lab_pin.sym} 2780 -500 0 0 {name=p58 lab=swap}
C {lab_pin.sym} 2820 -470 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 2820 -500 0 1 {name=p60 lab=vss}
T {logic, near minimum size} 2840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=M102 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -670 0 1 {name=p61 lab=swap_2}
C {lab_pin.sym} 2980 -700 0 0 {name=p62 lab=swap_1}
C {lab_pin.sym} 3020 -730 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 3020 -700 0 1 {name=p64 lab=vdd}
T {slow delay, long L} 3040 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=M103 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -530 0 1 {name=p65 lab=swap_2}
C {lab_pin.sym} 2980 -500 0 0 {name=p66 lab=swap_1}
C {lab_pin.sym} 3020 -470 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 3020 -500 0 1 {name=p68 lab=vss}
T {logic, near minimum size} 3040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -700 0 0 {name=M104 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -670 0 1 {name=p69 lab=swap_3}
C {lab_pin.sym} 3180 -700 0 0 {name=p70 lab=swap_2}
C {lab_pin.sym} 3220 -730 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 3220 -700 0 1 {name=p72 lab=vdd}
T {slow delay, long L} 3240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -500 0 0 {name=M105 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -530 0 1 {name=p73 lab=swap_3}
C {lab_pin.sym} 3180 -500 0 0 {name=p74 lab=swap_2}
C {lab_pin.sym} 3220 -470 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 3220 -500 0 1 {name=p76 lab=vss}
T {logic, near minimum size} 3240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -700 0 0 {name=M106 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -670 0 1 {name=p77 lab=swap_d}
C {lab_pin.sym} 3380 -700 0 0 {name=p78 lab=swap_3}
C {lab_pin.sym} 3420 -730 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 3420 -700 0 1 {name=p80 lab=vdd}
T {slow delay, long L} 3440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -500 0 0 {name=M107 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -530 0 1 {name=p81 lab=swap_d}
C {lab_pin.sym} 3380 -500 0 0 {name=p82 lab=swap_3}
C {lab_pin.sym} 3420 -470 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 3420 -500 0 1 {name=p84 lab=vss}
T {logic, near minimum size} 3440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -700 0 0 {name=M108 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -670 0 1 {name=p85 lab=swap_d_n}
C {lab_pin.sym} 3580 -700 0 0 {name=p86 lab=swap_d}
C {lab_pin.sym} 3620 -730 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 3620 -700 0 1 {name=p88 lab=vdd}
T {logic, near minimum size} 3640 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -530 0 1 {name=p89 lab=swap_d_n}
C {lab_pin.sym} 3580 -500 0 0 {name=p90 lab=swap_d}
C {lab_pin.sym} 3620 -470 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 3620 -500 0 1 {name=p92 lab=vss}
T {logic, near minimum size} 3640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -700 0 0 {name=M110 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -670 0 1 {name=p93 lab=gap_1}
C {lab_pin.sym} 3780 -700 0 0 {name=p94 lab=swap_d_n}
C {lab_pin.sym} 3820 -730 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 3820 -700 0 1 {name=p96 lab=vdd}
T {dead time, long L} 3840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -500 0 0 {name=M111 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -530 0 1 {name=p97 lab=gap_1}
C {lab_pin.sym} 3780 -500 0 0 {name=p98 lab=swap_d_n}
C {lab_pin.sym} 3820 -470 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 3820 -500 0 1 {name=p100 lab=vss}
T {logic, near minimum size} 3840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -700 0 0 {name=M112 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -670 0 1 {name=p101 lab=gap_2}
C {lab_pin.sym} 3980 -700 0 0 {name=p102 lab=gap_1}
C {lab_pin.sym} 4020 -730 0 1 {name=p103 lab=vdd}
C {lab_pin.sym} 4020 -700 0 1 {name=p104 lab=vdd}
T {dead time, long L} 4040 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -500 0 0 {name=M113 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -530 0 1 {name=p105 lab=gap_2}
C {lab_pin.sym} 3980 -500 0 0 {name=p106 lab=gap_1}
C {lab_pin.sym} 4020 -470 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 4020 -500 0 1 {name=p108 lab=vss}
T {logic, near minimum size} 4040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -700 0 0 {name=M114 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -670 0 1 {name=p109 lab=swap_late}
C {lab_pin.sym} 4180 -700 0 0 {name=p110 lab=gap_2}
C {lab_pin.sym} 4220 -730 0 1 {name=p111 lab=vdd}
C {lab_pin.sym} 4220 -700 0 1 {name=p112 lab=vdd}
T {dead time, long L} 4240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -500 0 0 {name=M115 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -530 0 1 {name=p113 lab=swap_late}
C {lab_pin.sym} 4180 -500 0 0 {name=p114 lab=gap_2}
C {lab_pin.sym} 4220 -470 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 4220 -500 0 1 {name=p116 lab=vss}
T {logic, near minimum size} 4240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -700 0 0 {name=M116 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 -670 0 1 {name=p117 lab=swap_late_n}
C {lab_pin.sym} 4380 -700 0 0 {name=p118 lab=swap_late}
C {lab_pin.sym} 4420 -730 0 1 {name=p119 lab=vdd}
C {lab_pin.sym} 4420 -700 0 1 {name=p120 lab=vdd}
T {logic, near minimum size} 4440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -500 0 0 {name=M117 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 -530 0 1 {name=p121 lab=swap_late_n}
C {lab_pin.sym} 4380 -500 0 0 {name=p122 lab=swap_late}
C {lab_pin.sym} 4420 -470 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 4420 -500 0 1 {name=p124 lab=vss}
T {logic, near minimum size} 4440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M118 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -270 0 1 {name=p125 lab=order_0_mid}
C {lab_pin.sym} 2780 -300 0 0 {name=p126 lab=swap_d}
C {lab_pin.sym} 2820 -330 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=p128 lab=vdd}
T {logic, near minimum size} 2840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M119 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -70 0 1 {name=p129 lab=order_0}
C {lab_pin.sym} 2780 -100 0 0 {name=p130 lab=swap_late}
C {lab_pin.sym} 2820 -130 0 1 {name=p131 lab=order_0_mid}
C {lab_pin.sym} 2820 -100 0 1 {name=p132 lab=vdd}
T {logic, near minimum size} 2840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=M120 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -130 0 1 {name=p133 lab=order_0}
C {lab_pin.sym} 2980 -100 0 0 {name=p134 lab=swap_d}
C {lab_pin.sym} 3020 -70 0 1 {name=p135 lab=vss}
C {lab_pin.sym} 3020 -100 0 1 {name=p136 lab=vss}
T {logic, near minimum size} 3040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M121 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 70 0 1 {name=p137 lab=order_0}
C {lab_pin.sym} 2980 100 0 0 {name=p138 lab=swap_late}
C {lab_pin.sym} 3020 130 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=p140 lab=vss}
T {logic, near minimum size} 3040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M122 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 330 0 1 {name=p141 lab=order_0_n}
C {lab_pin.sym} 2780 300 0 0 {name=p142 lab=order_0}
C {lab_pin.sym} 2820 270 0 1 {name=p143 lab=vdd}
C {lab_pin.sym} 2820 300 0 1 {name=p144 lab=vdd}
T {logic, near minimum size} 2840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M123 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 470 0 1 {name=p145 lab=order_0_n}
C {lab_pin.sym} 2780 500 0 0 {name=p146 lab=order_0}
C {lab_pin.sym} 2820 530 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 2820 500 0 1 {name=p148 lab=vss}
T {logic, near minimum size} 2840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M124 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -270 0 1 {name=p149 lab=order_1_mid}
C {lab_pin.sym} 3180 -300 0 0 {name=p150 lab=swap_d_n}
C {lab_pin.sym} 3220 -330 0 1 {name=p151 lab=vdd}
C {lab_pin.sym} 3220 -300 0 1 {name=p152 lab=vdd}
T {logic, near minimum size} 3240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=M125 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -70 0 1 {name=p153 lab=order_1}
C {lab_pin.sym} 3180 -100 0 0 {name=p154 lab=swap_late_n}
C {lab_pin.sym} 3220 -130 0 1 {name=p155 lab=order_1_mid}
C {lab_pin.sym} 3220 -100 0 1 {name=p156 lab=vdd}
T {logic, near minimum size} 3240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -100 0 0 {name=M126 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -130 0 1 {name=p157 lab=order_1}
C {lab_pin.sym} 3380 -100 0 0 {name=p158 lab=swap_d_n}
C {lab_pin.sym} 3420 -70 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 3420 -100 0 1 {name=p160 lab=vss}
T {logic, near minimum size} 3440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=M127 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 70 0 1 {name=p161 lab=order_1}
C {lab_pin.sym} 3380 100 0 0 {name=p162 lab=swap_late_n}
C {lab_pin.sym} 3420 130 0 1 {name=p163 lab=vss}
C {lab_pin.sym} 3420 100 0 1 {name=p164 lab=vss}
T {logic, near minimum size} 3440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M128 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 330 0 1 {name=p165 lab=order_1_n}
C {lab_pin.sym} 3180 300 0 0 {name=p166 lab=order_1}
C {lab_pin.sym} 3220 270 0 1 {name=p167 lab=vdd}
C {lab_pin.sym} 3220 300 0 1 {name=p168 lab=vdd}
T {logic, near minimum size} 3240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=M129 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 470 0 1 {name=p169 lab=order_1_n}
C {lab_pin.sym} 3180 500 0 0 {name=p170 lab=order_1}
C {lab_pin.sym} 3220 530 0 1 {name=p171 lab=vss}
C {lab_pin.sym} 3220 500 0 1 {name=p172 lab=vss}
T {logic, near minimum size} 3240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 200 0 0 {name=p174 lab=order_0}
C {lab_pin.sym} 1620 230 0 1 {name=p175 lab=hold_a}
C {lab_pin.sym} 1620 200 0 1 {name=p176 lab=vss}
T {swap switch, on at det 0.5 V} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 430 0 1 {name=p177 lab=inp}
C {lab_pin.sym} 1580 400 0 0 {name=p178 lab=order_0_n}
C {lab_pin.sym} 1620 370 0 1 {name=p179 lab=hold_a}
C {lab_pin.sym} 1620 400 0 1 {name=p180 lab=vdd}
T {swap switch, on at det 0.5 V} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 200 0 0 {name=p182 lab=order_0}
C {lab_pin.sym} 1920 230 0 1 {name=p183 lab=hold_b}
C {lab_pin.sym} 1920 200 0 1 {name=p184 lab=vss}
T {swap switch, on at det 0.5 V} 1940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 430 0 1 {name=p185 lab=inn}
C {lab_pin.sym} 1880 400 0 0 {name=p186 lab=order_0_n}
C {lab_pin.sym} 1920 370 0 1 {name=p187 lab=hold_b}
C {lab_pin.sym} 1920 400 0 1 {name=p188 lab=vdd}
T {swap switch, on at det 0.5 V} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 1 {name=p189 lab=inp}
C {lab_pin.sym} 2180 200 0 0 {name=p190 lab=order_1}
C {lab_pin.sym} 2220 230 0 1 {name=p191 lab=hold_b}
C {lab_pin.sym} 2220 200 0 1 {name=p192 lab=vss}
T {swap switch, on at det 0.5 V} 2240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 430 0 1 {name=p193 lab=inp}
C {lab_pin.sym} 2180 400 0 0 {name=p194 lab=order_1_n}
C {lab_pin.sym} 2220 370 0 1 {name=p195 lab=hold_b}
C {lab_pin.sym} 2220 400 0 1 {name=p196 lab=vdd}
T {swap switch, on at det 0.5 V} 2240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 170 0 1 {name=p197 lab=inn}
C {lab_pin.sym} 2480 200 0 0 {name=p198 lab=order_1}
C {lab_pin.sym} 2520 230 0 1 {name=p199 lab=hold_a}
C {lab_pin.sym} 2520 200 0 1 {name=p200 lab=vss}
T {swap switch, on at det 0.5 V} 2540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=M22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 430 0 1 {name=p201 lab=inn}
C {lab_pin.sym} 2480 400 0 0 {name=p202 lab=order_1_n}
C {lab_pin.sym} 2520 370 0 1 {name=p203 lab=hold_a}
C {lab_pin.sym} 2520 400 0 1 {name=p204 lab=vdd}
T {swap switch, on at det 0.5 V} 2540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=p205 lab=gap_1}
C {lab_pin.sym} 0 830 0 1 {name=p206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=p207 lab=gap_2}
C {lab_pin.sym} 120 830 0 1 {name=p208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW3 model=cparasitic C=6.5f spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=p209 lab=hold_a}
C {lab_pin.sym} 240 830 0 1 {name=p210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 800 0 0 {name=CW4 model=cparasitic C=6.5f spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=p211 lab=hold_b}
C {lab_pin.sym} 360 830 0 1 {name=p212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=p213 lab=inn}
C {lab_pin.sym} 480 830 0 1 {name=p214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=p215 lab=inp}
C {lab_pin.sym} 600 830 0 1 {name=p216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW7 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=p217 lab=order_0}
C {lab_pin.sym} 720 830 0 1 {name=p218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=p219 lab=order_0_mid}
C {lab_pin.sym} 840 830 0 1 {name=p220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=p221 lab=order_0_n}
C {lab_pin.sym} 960 830 0 1 {name=p222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CW10 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=p223 lab=order_1}
C {lab_pin.sym} 1080 830 0 1 {name=p224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=p225 lab=order_1_mid}
C {lab_pin.sym} 0 990 0 1 {name=p226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 960 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=p227 lab=order_1_n}
C {lab_pin.sym} 120 990 0 1 {name=p228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 960 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=p229 lab=swap_1}
C {lab_pin.sym} 240 990 0 1 {name=p230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 960 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 930 0 1 {name=p231 lab=swap_2}
C {lab_pin.sym} 360 990 0 1 {name=p232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 960 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=p233 lab=swap_3}
C {lab_pin.sym} 480 990 0 1 {name=p234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=CW16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 930 0 1 {name=p235 lab=swap_d}
C {lab_pin.sym} 600 990 0 1 {name=p236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 960 0 0 {name=CW17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=p237 lab=swap_d_n}
C {lab_pin.sym} 720 990 0 1 {name=p238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 960 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 840 930 0 1 {name=p239 lab=swap_late}
C {lab_pin.sym} 840 990 0 1 {name=p240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=p241 lab=swap_late_n}
C {lab_pin.sym} 960 990 0 1 {name=p242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 960 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 930 0 1 {name=p243 lab=track_a_n}
C {lab_pin.sym} 1080 990 0 1 {name=p244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=CW21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1090 0 1 {name=p245 lab=track_b_n}
C {lab_pin.sym} 0 1150 0 1 {name=p246 lab=vss}
T {control inverters} 0 -500 0 0 0.3 0.3 {}
T {hold A and B} 0 0 0 0 0.3 0.3 {}
T {swap network} 1600 0 0 0 0.3 0.3 {}
T {swap delay, break before make} 2800 -900 0 0 0.3 0.3 {}
T {typed out by ../scripts/schematics/sampler.tcl} 0 -1200 0 0 0.3 0.3 {}
