* core, extracted
.subckt core in out tail bit vdd vss
X0 xamp_mid xamp_gate tail vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X1 tail xamp_gate xamp_mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X2 xamp_mid xamp_gate tail vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X3 tail xamp_gate xamp_mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X4 out vdd xamp_mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u
+ w=2u l=0.13u pre_layout=0
X5 xamp_mid vdd out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0 rfmode=0
X6 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0 ps=0 w=2u l=0.13u pre_layout=0
X7 out bit vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X8 in xamp_gate cap_cmim l=10u w=10u
X9 out vdd vss rppd l=3u w=2u
Cw0 xamp_gate vss 1.5e-15
Cw1 out xamp_mid 2.25e-16
Rfloat0 net_7 0 1e15
.ends core
