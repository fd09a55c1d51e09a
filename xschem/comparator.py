#!/usr/bin/env python3
"""StrongARM comparator with SR latch, hv DAC drivers and a DVDD output stage."""
from pathlib import Path

from schematic import nmos, pmos, well_junction, wire_load, write


def inverter(name, out, inp, wn, wp, ln="0.45u", lp="0.45u", why=""):
    return [nmos(f"MN{name}", out, inp, "AVSS", "AVSS", wn, ln, why=why),
            pmos(f"MP{name}", out, inp, "AVDD", "AVDD", wp, lp, why=why)]


def nand(name, out, a, b, why):
    middle = f"{name.lower()}_mid"
    return [nmos(f"MN{name}A", middle, a, "AVSS", "AVSS", "0.3u", "0.45u", why=why),
            nmos(f"MN{name}B", out, b, middle, "AVSS", "0.3u", "0.45u", why=why),
            pmos(f"MP{name}A", out, a, "AVDD", "AVDD", "0.3u", "0.45u", why=why),
            pmos(f"MP{name}B", out, b, "AVDD", "AVDD", "0.3u", "0.45u", why=why)]


pins = [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("D", "out"), ("DB", "out"),
        ("DOUT", "out"), ("AVDD", "inout"), ("AVSS", "inout"), ("DVDD", "inout")]

devices = []

# clock inverter
# The PMOS StrongARM evaluates while its tail gate is low, so the tail and the resets run from clkb.
devices += inverter("CLK", "clkb", "CLK", "0.3u", "0.3u", why="minimum size, drives tail and resets")

# StrongARM
devices += [
    pmos("MTAIL", "tail", "clkb", "AVDD", "AVDD", "1u", "0.45u", why="W/L 1/0.45: low current, D 3 ns after CLK"),
    pmos("MINP", "p1", "INP", "tail", "tail", "2u", "0.5u",
         why="W/L 2/0.5: PMOS pair, inputs near VCM, small kickback"),
    pmos("MINN", "p2", "INN", "tail", "tail", "2u", "0.5u",
         why="W/L 2/0.5: PMOS pair, inputs near VCM, small kickback"),
    well_junction("DWTAIL", "tail", "10u", "6u",
                  why="pair well on the tail: both devices and the tap, 6 x 2 um, 2 um margin"),
    pmos("MLATP1", "outn", "outp", "p1", "AVDD", "1u", "0.45u", why="cross-coupled PMOS"),
    pmos("MLATP2", "outp", "outn", "p2", "AVDD", "1u", "0.45u", why="cross-coupled PMOS"),
    nmos("MLATN1", "outn", "outp", "AVSS", "AVSS", "0.5u", "0.45u", why="cross-coupled NMOS"),
    nmos("MLATN2", "outp", "outn", "AVSS", "AVSS", "0.5u", "0.45u", why="cross-coupled NMOS"),
    nmos("MRST1", "p1", "clkb", "AVSS", "AVSS", "0.3u", "2u", why="L 2: soft reset while CLK low"),
    nmos("MRST2", "p2", "clkb", "AVSS", "AVSS", "0.3u", "2u", why="L 2: soft reset while CLK low"),
    nmos("MRST3", "outn", "clkb", "AVSS", "AVSS", "0.3u", "2u", why="L 2: soft reset while CLK low"),
    nmos("MRST4", "outp", "clkb", "AVSS", "AVSS", "0.3u", "2u", why="L 2: soft reset while CLK low"),
]

# output buffers
# The losing StrongARM output rises part way before it falls back, so these inverters switch
# high. They also give the latch-state-independent load that keeps the StrongARM free of memory.
devices += inverter("BUFP", "setb", "outp", "0.3u", "1.2u", ln="1u",
                    why="N 0.3/1, P 1.2/0.45: switches above the losing output")
devices += inverter("BUFN", "resetb", "outn", "0.3u", "1.2u", ln="1u",
                    why="N 0.3/1, P 1.2/0.45: switches above the losing output")

# SR latch
# Both buffer outputs rest high during reset, which is the NAND latch's hold state.
devices += nand("SET", "q", "setb", "qb", "NAND of setb: sets q")
devices += nand("RESET", "qb", "resetb", "q", "NAND of resetb: resets q")

# DAC drivers
devices += inverter("D", "D", "qb", "0.3u", "0.9u", why="DAC gates, full AVDD swing")
devices += inverter("DB", "DB", "q", "0.3u", "0.9u", why="DAC gates, full AVDD swing")

# DVDD output
# An hv inverter on DVDD shifts the level down with no thin-oxide gate in the cell. Its PMOS
# well sits on DVDD, since an AVDD well would keep it off at 1.08 V.
devices += [
    nmos("MOUTN", "DOUT", "qb", "AVSS", "AVSS", "0.3u", "0.45u", why="hv gate at AVDD level"),
    pmos("MOUTP", "DOUT", "qb", "DVDD", "DVDD", "1u", "0.45u", why="hv gate at AVDD level, well on DVDD"),
]

# wire loads
for net, farad in [("clkb", "5f"), ("tail", "3f"), ("p1", "5f"), ("p2", "5f"), ("outp", "5f"),
                   ("outn", "5f"), ("setb", "5f"), ("resetb", "5f"), ("q", "5f"), ("qb", "5f"),
                   ("D", "10f"), ("DB", "10f"), ("DOUT", "5f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "comparator", pins, devices)
