#!/usr/bin/env python3
"""DDCC of the instrumentation amplifier: large PMOS pairs and a degenerated class A X and Z stage."""
from pathlib import Path

from schematic import chain, nmos, pmos, rppd, wire_load, write

pins = [("Y1", "in"), ("Y2", "in"), ("Y3", "in"), ("X", "inout"), ("Z", "inout"),
        ("IB", "inout"), ("AVDD", "inout"), ("AVSS", "inout")]


devices = []

# bias from IB
# MPBN carries IB/4 into the NMOS cascode diode, whose copies sink IB/8 from the PMOS
# cascode diode and IB from the source replica.
devices += [
    pmos("MPB", "IB", "IB", "AVDD", "AVDD", "9u", "8u", why="W/L 9/8: IB diode, tail density"),
    pmos("MPBN", "cascode_n", "IB", "AVDD", "AVDD", "2.25u", "8u", why="IB/4 into the NMOS cascode diode"),
    nmos("MNBC", "cascode_n", "cascode_n", "AVSS", "AVSS", "1.4u", "40u",
         why="W/L 1.4/40: cascode_n near 1.57 V, driver Vds 0.53 V"),
    nmos("MNBP", "cascode_p", "cascode_n", "AVSS", "AVSS", "1.4u", "80u", why="L 80: IB/8 out of the PMOS cascode diode"),
    pmos("MPBC", "cascode_p", "cascode_p", "AVDD", "AVDD", "1u", "80u",
         why="W/L 1/80: cascode_p near 0.5 V, source Vsd 0.6 V"),
    nmos("MNBG", "gate_p", "cascode_n", "AVSS", "AVSS", "5.6u", "40u", ng=4, why="4 copies of MNBC: IB out of the replica"),
    pmos("MPBG", "gate_p", "gate_p", "gate_p_source", "AVDD", "18.4u", "16u", ng=2,
         why="MPO at IB, twice its density"),
]
# The supply ramp drags the 30 pF of MPO gates up with AVDD, so the replica runs at the
# full IB to bring gate_p down within a few us. At twice the density of MPO it also lets the
# sources gain a little current when hot and on low rppd, where the X current peaks highest.
devices += chain("BG", "AVDD", "gate_p_source", 2, "1u", "192u", why="49k unit: replica drop")

# tails
devices += [
    pmos("MPTS", "tail_signal", "IB", "AVDD", "AVDD", "16.5u", "8u", why="signal tail, 11 uA: pair thermal noise"),
    pmos("MPTL", "tail_loop", "IB", "AVDD", "AVDD", "16.5u", "8u", why="loop tail, 11 uA"),
]

# input pairs
# Bulks go to the tail, the common source. L 10 lifts tail_loop by the Vsg it adds, which
# keeps MPY1 out of triode at VA = 0.85 V when fast and hot.
for tail, left, right in (("tail_signal", "Y2", "Y3"), ("tail_loop", "X", "Y1")):
    for gate, drain in ((left, "p"), (right, "n")):
        devices.append(pmos(f"MP{gate}", drain, gate, tail, tail, "1350u", "10u", ng=135,
                            why="W/L 1350/10, 13500 um2: flicker, Vsg for MPY1"))

# mirror load
# p must stay 0.3 V under tail_loop at the lowest output (VA 0.85 V), so the
# degeneration is one unit only.
devices += [
    nmos("MNLP", "p", "p", "p_foot", "AVSS", "384u", "36u", ng=16, why="W/L 384/36: output resistance at low n"),
    nmos("MNLN", "n", "p", "n_foot", "AVSS", "384u", "36u", ng=16, why="W/L 384/36: output resistance at low n"),
    rppd("RLP", "p_foot", "AVSS", "2u", "105u", why="13.5k: mirror flicker down"),
    rppd("RLN", "n_foot", "AVSS", "2u", "105u", why="13.5k: mirror flicker down"),
]

# X and Z branches, identical
# Both ends are degenerated, because the branch noise current reaches the input times R1a.
# The drivers' gate capacitance sits on n and slows the X loop, whose lag the Y1 loop
# stretches 11 times, so 300/13 is about the largest driver that settles in 10 us when fast and hot.
for out in ("X", "Z"):
    name = out.lower()
    source, top, bottom, foot = f"{name}_source", f"{name}_top", f"{name}_bottom", f"{name}_foot"
    devices += chain(f"S{out}", "AVDD", source, 4, "8u", "94u", why="3k unit: 0.8 V, wide for rppd flicker")
    devices += [
        pmos(f"MPO{out}", top, "gate_p", source, "AVDD", "400u", "16u", ng=40,
             why="W/L 400/16, 6400 um2: 65 uA source, flicker"),
        pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "108u", "1u", ng=4, why="cascode: alpha = 1"),
        nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "80u", "1u", ng=8, why="cascode: alpha = 1, wide for the floor"),
        nmos(f"MNO{out}", bottom, "n", foot, "AVSS", "300u", "13u", ng=30,
             why="W/L 300/13, 3900 um2: flicker, Vdsat 0.3 V at 115 uA"),
        rppd(f"RN{out}", foot, "AVSS", "12u", "93u", why="2k, wide: NMOS and rppd flicker down"),
    ]

# wire loads
for net, farad in (("n", "10f"), ("p", "10f"), ("gate_p", "10f"), ("X", "20f"),
                   ("Z", "20f"), ("tail_signal", "5f"), ("tail_loop", "5f")):
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "ddcc_amp", pins, devices)
