* Schematic of a small core for the match bench's tests: a cascode amp in a
* subcircuit with an inner net, a pull-up and a capacitor of its own

.subckt amp in out tail vdd vss
XC1 in gate cap_cmim w=10e-6 l=10e-6 m=1
XM1 mid gate tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=1.9p ad=1.6p ps=14u pd=11u
XM2 out vdd mid vss sg13_lv_nmos
+ w=4u l=0.13u ng=2 m=1 as=1.1p ad=0.8p ps=8u pd=5u
.ends

.subckt core in out tail bit vdd vss
xamp in out tail vdd vss amp
XMP out bit vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 out vdd vss rppd w=2e-6 l=3e-6 m=1 b=0
.ends core
