#!/usr/bin/env python3
"""DDCC of the integrators: degenerated PMOS pairs and a class AB X and Z stage."""
from pathlib import Path

from schematic import chain as rppd_chain, cmim, nmos, pmos, well_junction, wire_load, write

pins = [("Y1", "in"), ("Y2", "in"), ("Y3", "in"), ("X", "inout"), ("Z", "inout"),
        ("IB", "inout"), ("AVDD", "inout"), ("AVSS", "inout")]

# resistor unit, about 50 kOhm (260 Ohm/sq, w 1 um)
UNIT_W, UNIT_L = "1u", "192u"
DEGENERATION_UNITS = 6
MIRROR_UNITS = 3
OUTPUT_UNITS = 1
QUIET_UNITS = 4

# pair well, tied to the tail, with its twelve degeneration units
WELL_W, WELL_L = "28u", "212u"

devices = []


def chain(prefix, top, bottom, units, body, why, unit_w=UNIT_W):
    return rppd_chain(prefix, top, bottom, units, unit_w, UNIT_L, body=body, why=why)


# bias from IB
# One PMOS finger carries IB/6, so every PMOS source below is a finger count.
devices += [
    pmos("MPB", "IB", "IB", "AVDD", "AVDD", "12u", "4u", ng=6, why="W/L 12/4, 6 fingers: IB diode"),
    pmos("MPTS", "tail_signal", "IB", "AVDD", "AVDD", "8u", "4u", ng=4, why="4 fingers: signal tail 2/3 IB"),
    pmos("MPTL", "tail_loop", "IB", "AVDD", "AVDD", "8u", "4u", ng=4, why="4 fingers: loop tail 2/3 IB"),
    pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into the VBN stack"),
    pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into MNBL"),
    pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 NMOS cascode bias"),
]

# class AB stacks
# The stacks copy one output device and one floating device each, so the
# output branches idle at 8 times the stack current (4 IB). MPB1 carries the
# degeneration of one MPO finger.
devices += [
    nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "4u", "2u", why="W/L 4/2: twice MNF"),
    nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "14u", "8u", ng=2, why="W 14: sets the 4 IB idle"),
    nmos("MNSP", "float_p", "stack_n", "float_p_foot", "AVSS", "12u", "8u", ng=2, why="IB/2 out of the VBP stack"),
    nmos("MNSC", "cascode_p", "stack_n", "cascode_p_sink", "AVSS", "4u", "8u", why="IB/6 PMOS cascode bias"),
    pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "8u", "2u", ng=2, why="W/L 8/2: twice MPF"),
    pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "2u", "2u", why="one finger of MPO"),
]
devices += chain("BP", "AVDD", "stack_p_foot", OUTPUT_UNITS, "AVDD", "as one finger of MPO")
devices += chain("BN", "stack_n_foot", "AVSS", 1, "AVSS", "as one finger of MNO")
devices += chain("SP", "float_p_foot", "AVSS", 1, "AVSS", "as MNB1")
devices += chain("SC", "cascode_p_sink", "AVSS", 3, "AVSS", "as MNB1 at a third of its current")

# floating pair current
# MNSF and MPSF both copy the long diode MNBL, so its noise and that of MPSL and
# MPB reach n from both sides and cancel there. Only the four long devices add noise.
devices += [
    nmos("MNBL", "quiet_n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="W/L 8/40: low gm"),
    nmos("MNSF", "n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 out of n, L 40: flicker"),
    nmos("MNQ", "quiet_p", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 into MPBQ"),
    pmos("MPBQ", "quiet_p", "quiet_p", "quiet_p_foot", "AVDD", "4u", "8u", ng=2, why="W/L 4/8: diode of MPSF"),
    pmos("MPSF", "gate_p", "quiet_p", "gate_p_foot", "AVDD", "4u", "8u", ng=2, why="IB/2 into gate_p: flicker"),
]
devices += chain("QB", "AVDD", "quiet_p_foot", QUIET_UNITS, "AVDD", "200k: MPBQ flicker")
devices += chain("QF", "AVDD", "gate_p_foot", QUIET_UNITS, "AVDD", "200k: MPSF flicker")

# cascode gates
# The lower device of each stack runs in triode and sets the driver's Vds. Both are
# long enough to cover the drop on the degeneration under MNO and MPO too.
devices += [
    nmos("MNC1", "cascode_n", "cascode_n", "cascode_n_foot", "AVSS", "1u", "1u", why="copy of MNC density"),
    nmos("MNC2", "cascode_n_foot", "cascode_n", "AVSS", "AVSS", "0.5u", "12u", why="triode: sets Vds of MNO"),
    pmos("MPC1", "cascode_p", "cascode_p", "cascode_p_foot", "AVDD", "0.7u", "1u", why="copy of MPC density"),
    pmos("MPC2", "cascode_p_foot", "cascode_p", "AVDD", "AVDD", "0.5u", "16u", why="triode: sets Vsd of MPO"),
]

# input pairs
# Bulks go to the tail, the common source. The degeneration units sit in the pair's own
# N-well, so their body is the tail too: with the body on AVSS their substrate capacitance
# charges differently on rising and falling DAC steps and skews the X delays by 15 ns.
for tail, left, right in (("tail_signal", "Y2", "Y3"), ("tail_loop", "X", "Y1")):
    for gate, drain in ((left, "p"), (right, "n")):
        source = f"source_{gate.lower()}"
        devices.append(pmos(f"MP{gate}", drain, gate, source, tail, "20u", "2u", ng=2,
                            why="W/L 20/2: offset, pairs matched"))
        devices += chain(f"S{gate}", source, tail, DEGENERATION_UNITS, tail, "50k unit: pair linear over 0.65 V")
    devices.append(well_junction(f"DW{tail.split('_')[1].upper()}", tail, WELL_W, WELL_L,
                                 why="well on the tail: 12 units of 1 x 194 um at 2 um pitch and the pair, 24 x 208 um, 2 um margin"))

# mirror load
# 150 kOhm under each side cuts the mirror's flicker at n about fivefold. The
# bypass keeps the mirror pole of the X loop where the bare devices put it.
for side, drain in (("P", "p"), ("N", "n")):
    foot = f"mirror_{side.lower()}"
    devices.append(nmos(f"MNL{side}", drain, "p", foot, "AVSS", "8u", "2u", ng=2, why="W/L 8/2: p pole above the X loop"))
    devices += chain(f"M{side}", foot, "AVSS", MIRROR_UNITS, "AVSS", "mirror degeneration")
    devices.append(cmim(f"CM{side}", foot, "AVSS", "40u", "40u", why="2.4 pF bypass"))

# floating class AB pair between the output gates
devices += [
    pmos("MPF", "n", "float_p", "gate_p", "AVDD", "4u", "2u", why="W/L 4/2: floating PMOS"),
    nmos("MNF", "gate_p", "float_n", "n", "AVSS", "2u", "2u", why="W/L 2/2: floating NMOS"),
]

# X and Z branches, identical
for out in ("X", "Z"):
    top, bottom, foot = f"{out.lower()}_top", f"{out.lower()}_bottom", f"{out.lower()}_foot"
    devices += [
        pmos(f"MPO{out}", top, "gate_p", foot, "AVDD", "16u", "2u", ng=8, why="W/L 16/2: 4 IB source"),
        pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "16u", "1u", ng=8, why="cascode: alpha = 1"),
        nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "24u", "1u", ng=8, why="cascode: alpha = 1"),
        nmos(f"MNO{out}", bottom, "n", f"{out.lower()}_sink", "AVSS", "30u", "2.5u", ng=8, why="W/L 30/2.5: gate cap sets the X loop pole"),
    ]
    devices += chain(f"O{out}", "AVDD", foot, OUTPUT_UNITS, "AVDD", "6 kOhm, 8 um wide: MPO flicker", unit_w="8u")
    devices += chain(f"N{out}", f"{out.lower()}_sink", "AVSS", 1, "AVSS", "6 kOhm: MNO flicker", unit_w="8u")

# wire loads
for net, farad in (("n", "10f"), ("p", "10f"), ("gate_p", "10f"), ("X", "20f"),
                   ("Z", "20f"), ("tail_signal", "5f"), ("tail_loop", "5f")):
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "ddcc_int", pins, devices)
