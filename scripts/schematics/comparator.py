#!/usr/bin/env python3
# Types out xschem/comparator.sch: python3 scripts/schematics/comparator.py xschem/comparator.sch
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Cell
P = dict(wi=32, li=1.0, ngi=8, wt=0.5, lt=2.0, ngt=1, wn=8, ln=1.0, ngn=4, wp=4, lp=0.5, ngp=2, wr=1, lr=0.13)
for a in sys.argv[2:]:
    k, v = a.split("="); P[k] = float(v) if "." in v else int(v)
c = Cell([("inp", "ipin"), ("inn", "ipin"), ("strobe", "ipin"), ("decide", "opin"), ("vdd", "iopin"), ("vss", "iopin")])
c.mos("M1", "nmos", P["wi"], P["li"], P["ngi"], "xp", "inp", "tail", "vss", "input pair, area for 1.3 mV offset", 0, 0)
c.mos("M2", "nmos", P["wi"], P["li"], P["ngi"], "xn", "inn", "tail", "vss", "input pair, area for 1.3 mV offset", 400, 0)
c.mos("M0", "nmos", P["wt"], P["lt"], P["ngt"], "tail", "strobe", "vss", "vss", "weak tail for preamp gain", 200, 200)
c.mos("M3", "nmos", P["wn"], P["ln"], P["ngn"], "out_n", "out_p", "xp", "vss", "latch nMOS, area for offset", 0, -200)
c.mos("M4", "nmos", P["wn"], P["ln"], P["ngn"], "out_p", "out_n", "xn", "vss", "latch nMOS, area for offset", 400, -200)
c.mos("M5", "pmos", P["wp"], P["lp"], P["ngp"], "out_n", "out_p", "vdd", "vdd", "latch pMOS", 0, -400)
c.mos("M6", "pmos", P["wp"], P["lp"], P["ngp"], "out_p", "out_n", "vdd", "vdd", "latch pMOS", 400, -400)
c.mos("M7", "pmos", P["wr"], P["lr"], 1, "out_n", "strobe", "vdd", "vdd", "precharge", -300, -400)
c.mos("M8", "pmos", P["wr"], P["lr"], 1, "out_p", "strobe", "vdd", "vdd", "precharge", 700, -400)
c.mos("M9", "pmos", P["wr"], P["lr"], 1, "xp", "strobe", "vdd", "vdd", "precharge", -300, -100)
c.mos("M10", "pmos", P["wr"], P["lr"], 1, "xn", "strobe", "vdd", "vdd", "precharge", 700, -100)
# output buffers, so the latch nodes see a load that does not depend on the stored state
c.mos("M11", "nmos", 0.5, 0.13, 1, "set_b", "out_n", "vss", "vss", "buffer, equal load", 900, -200)
c.mos("M12", "pmos", 0.75, 0.13, 1, "set_b", "out_n", "vdd", "vdd", "", 900, -400)
c.mos("M13", "nmos", 0.5, 0.13, 1, "reset_b", "out_p", "vss", "vss", "buffer, equal load", 1100, -200)
c.mos("M14", "pmos", 0.75, 0.13, 1, "reset_b", "out_p", "vdd", "vdd", "", 1100, -400)
c.mos("M15", "nmos", 0.74, 0.13, 1, "set_n", "set_b", "vss", "vss", "", 1300, -200)
c.mos("M16", "pmos", 1.12, 0.13, 1, "set_n", "set_b", "vdd", "vdd", "", 1300, -400)
c.mos("M17", "nmos", 0.74, 0.13, 1, "reset_n", "reset_b", "vss", "vss", "", 1500, -200)
c.mos("M18", "pmos", 1.12, 0.13, 1, "reset_n", "reset_b", "vdd", "vdd", "", 1500, -400)
# NAND SR latch
c.mos("M19", "pmos", 1.12, 0.13, 1, "decide", "set_n", "vdd", "vdd", "", 1800, -400)
c.mos("M20", "pmos", 1.12, 0.13, 1, "decide", "decide_n", "vdd", "vdd", "", 2000, -400)
c.mos("M21", "nmos", 1.5, 0.13, 1, "decide", "decide_n", "set_mid", "vss", "", 1800, -200)
c.mos("M22", "nmos", 1.5, 0.13, 1, "set_mid", "set_n", "vss", "vss", "", 1800, 0)
c.mos("M23", "pmos", 1.12, 0.13, 1, "decide_n", "reset_n", "vdd", "vdd", "", 2300, -400)
c.mos("M24", "pmos", 1.12, 0.13, 1, "decide_n", "decide", "vdd", "vdd", "", 2500, -400)
c.mos("M25", "nmos", 1.5, 0.13, 1, "decide_n", "decide", "reset_mid", "vss", "", 2300, -200)
c.mos("M26", "nmos", 1.5, 0.13, 1, "reset_mid", "reset_n", "vss", "vss", "", 2300, 0)
c.text("StrongARM latch", 0, -600)
c.text("output buffers", 900, -600)
c.text("NAND SR latch", 1800, -600)
c.write(sys.argv[1])
