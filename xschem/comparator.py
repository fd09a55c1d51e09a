#!/usr/bin/env python3
"""StrongARM comparator with SR latch, hv DAC drivers and a DVDD down-shifter."""
from pathlib import Path

import schematic
from schematic import nmos, pmos, wire_load, write

# thin-oxide devices of the DVDD output, with the same terminals as the hv symbols
schematic.TERMINALS["sg13g2_pr/sg13_lv_nmos.sym"] = schematic.TERMINALS["sg13g2_pr/sg13_hv_nmos.sym"]
schematic.TERMINALS["sg13g2_pr/sg13_lv_pmos.sym"] = schematic.TERMINALS["sg13g2_pr/sg13_hv_pmos.sym"]


def lv_nmos(name, d, g, s, b, w, l, ng=1, why=""):
    return ("sg13g2_pr/sg13_lv_nmos.sym", dict(name=name, l=l, w=w, ng=ng, m=1,
            model="sg13_lv_nmos", spiceprefix="X"), dict(D=d, G=g, S=s, B=b), why)


def lv_pmos(name, d, g, s, b, w, l, ng=1, why=""):
    return ("sg13g2_pr/sg13_lv_pmos.sym", dict(name=name, l=l, w=w, ng=ng, m=1,
            model="sg13_lv_pmos", spiceprefix="X"), dict(D=d, G=g, S=s, B=b), why)


def inverter(name, out, inp, wn, wp, why):
    return [nmos(f"MN{name}", out, inp, "AVSS", "AVSS", wn, "0.45u", why=why),
            pmos(f"MP{name}", out, inp, "AVDD", "AVDD", wp, "0.45u", why=why)]


def nand(name, out, a, b, why):
    middle = f"{name.lower()}_mid"
    return [nmos(f"MN{name}A", middle, a, "AVSS", "AVSS", "2u", "0.45u", why=why),
            nmos(f"MN{name}B", out, b, middle, "AVSS", "2u", "0.45u", why=why),
            pmos(f"MP{name}A", out, a, "AVDD", "AVDD", "2u", "0.45u", why=why),
            pmos(f"MP{name}B", out, b, "AVDD", "AVDD", "2u", "0.45u", why=why)]


pins = [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("D", "out"), ("DB", "out"),
        ("DOUT", "out"), ("AVDD", "inout"), ("AVSS", "inout"), ("DVDD", "inout")]

devices = []

# clock inverter
# The PMOS StrongARM evaluates while its tail gate is low, so the tail and the resets run from clkb.
devices += inverter("CLK", "clkb", "CLK", "2u", "6u",
                    "sharpens the 5 ns CLK edge, drives tail and resets")

# StrongARM
devices += [
    pmos("MTAIL", "tail", "clkb", "AVDD", "AVDD", "8u", "0.45u", ng=2,
         why="W/L 8/0.45: fast evaluation"),
    pmos("MINP", "p1", "INP", "tail", "tail", "8u", "0.5u", ng=4,
         why="W/L 8/0.5: PMOS pair, inputs near VCM"),
    pmos("MINN", "p2", "INN", "tail", "tail", "8u", "0.5u", ng=4,
         why="W/L 8/0.5: PMOS pair, inputs near VCM"),
    pmos("MLATP1", "outn", "outp", "p1", "AVDD", "4u", "0.45u", why="cross-coupled PMOS"),
    pmos("MLATP2", "outp", "outn", "p2", "AVDD", "4u", "0.45u", why="cross-coupled PMOS"),
    nmos("MLATN1", "outn", "outp", "AVSS", "AVSS", "1u", "0.45u", why="cross-coupled NMOS"),
    nmos("MLATN2", "outp", "outn", "AVSS", "AVSS", "1u", "0.45u", why="cross-coupled NMOS"),
    nmos("MRST1", "p1", "clkb", "AVSS", "AVSS", "0.5u", "0.45u", why="reset to AVSS while CLK low"),
    nmos("MRST2", "p2", "clkb", "AVSS", "AVSS", "0.5u", "0.45u", why="reset to AVSS while CLK low"),
    nmos("MRST3", "outn", "clkb", "AVSS", "AVSS", "0.5u", "0.45u", why="reset to AVSS while CLK low"),
    nmos("MRST4", "outp", "clkb", "AVSS", "AVSS", "0.5u", "0.45u", why="reset to AVSS while CLK low"),
]

# output buffers
# The losing StrongARM output rises to about 1.45 V before it falls back, so these inverters switch
# near 1.8 V. They also give the latch-state-independent load that keeps the StrongARM free of memory.
devices += inverter("BUFP", "setb", "outp", "0.5u", "4u", "switches near 1.8 V, above the losing output")
devices += inverter("BUFN", "resetb", "outn", "0.5u", "4u", "switches near 1.8 V, above the losing output")

# SR latch
# Both buffer outputs rest high during reset, which is the NAND latch's hold state.
devices += nand("SET", "q", "setb", "qb", "NAND of setb: sets q")
devices += nand("RESET", "qb", "resetb", "q", "NAND of resetb: resets q")

# DAC drivers
devices += inverter("D", "D", "qb", "2u", "6u", "drives the DAC gates, full AVDD swing")
devices += inverter("DB", "DB", "q", "2u", "6u", "drives the DAC gates, full AVDD swing")

# down-shifter to DVDD
# Only hv gates see D and DB, and the cross-coupled lv PMOS keep their nodes within DVDD.
devices += [
    nmos("MSHIFT1", "shift_b", "D", "AVSS", "AVSS", "1u", "0.45u", why="hv input, gate at AVDD level"),
    nmos("MSHIFT2", "shift", "DB", "AVSS", "AVSS", "1u", "0.45u", why="hv input, gate at AVDD level"),
    lv_pmos("MSHIFTP1", "shift_b", "shift", "DVDD", "DVDD", "0.3u", "0.13u",
            why="weak lv load on DVDD, bulk DVDD"),
    lv_pmos("MSHIFTP2", "shift", "shift_b", "DVDD", "DVDD", "0.3u", "0.13u",
            why="weak lv load on DVDD, bulk DVDD"),
    lv_nmos("MOUTN", "DOUT", "shift_b", "AVSS", "AVSS", "0.6u", "0.13u", why="lv output inverter"),
    lv_pmos("MOUTP", "DOUT", "shift_b", "DVDD", "DVDD", "1.2u", "0.13u", why="lv output inverter"),
]

# wire loads
for net, farad in [("clkb", "10f"), ("tail", "5f"), ("p1", "3f"), ("p2", "3f"), ("outp", "5f"),
                   ("outn", "5f"), ("setb", "3f"), ("resetb", "3f"), ("q", "5f"), ("qb", "5f"),
                   ("D", "20f"), ("DB", "20f"), ("shift", "3f"), ("shift_b", "3f"), ("DOUT", "10f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "comparator", pins, devices)
