#!/usr/bin/env python3
"""DDCC of the first integrator: low-noise pairs, mirror and class AB X and Z stage."""
from pathlib import Path

from schematic import chain as rppd_chain, cmim, nmos, pmos, write

pins = [("Y1", "in"), ("Y2", "in"), ("Y3", "in"), ("X", "inout"), ("Z", "inout"),
        ("IB", "inout"), ("AVDD", "inout"), ("AVSS", "inout"),
        ("tail_signal", "inout"), ("tail_loop", "inout")]

# resistor units (260 Ohm/sq)
NARROW_W, NARROW_L = "1u", "192u"   # 50 kOhm
PAIR_L = "48u"                      # 12.5 kOhm at w 1u
WIDE_W = "8u"

# one PMOS finger of 2/4 um carries IB/6
TAIL_FINGERS = 50
PAIR_UNITS = 2
OUTPUT_P_UNITS = 3
QUIET_UNITS = 4

devices = []


def chain(prefix, top, bottom, units, body, why, unit_w=NARROW_W, unit_l=NARROW_L):
    return rppd_chain(prefix, top, bottom, units, unit_w, unit_l, body=body, why=why)


def fingers(count, width=2):
    return f"{count * width}u"


# bias from IB
devices += [
    pmos("MPB", "IB", "IB", "AVDD", "AVDD", "12u", "4u", ng=6, why="W/L 12/4, 6 fingers: IB diode"),
    pmos("MPTS", "tail_signal", "IB", "AVDD", "AVDD", fingers(TAIL_FINGERS), "4u", ng=TAIL_FINGERS,
         why="50 fingers: signal tail 25/3 IB, pair gm"),
    pmos("MPTL", "tail_loop", "IB", "AVDD", "AVDD", fingers(TAIL_FINGERS), "4u", ng=TAIL_FINGERS,
         why="50 fingers: loop tail 25/3 IB, pair gm"),
    pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "8u", "4u", ng=4,
         why="4 fingers: 2/3 IB into the VBN stack, output idle for the 28 uA X step"),
    pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into MNBL"),
    pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 NMOS cascode bias"),
]

# class AB stacks
# MNB1 and MPB1 are one finger of MNO and MPO over eight times their source
# resistance, so the output branches idle at 8 times the stack current (16/3 IB).
# At half that idle, X overshot by 50 mV after a 0.7 V step that followed a long stay
# at the other DAC level (fast_hot), because MNO turned off and n had to come back.
devices += [
    nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "64u", "2u", ng=4, why="W/L 64/2: twice MNF"),
    nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "11u", "4u", why="one finger of MNO"),
    nmos("MNSP", "float_p", "stack_n", "float_p_foot", "AVSS", "11u", "4u", why="2/3 IB out of the VBP stack"),
    nmos("MNSC", "cascode_p", "stack_n", "cascode_p_sink", "AVSS", "3.6u", "4u", why="2/9 IB PMOS cascode bias"),
    pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "32u", "2u", ng=4, why="W/L 32/2: twice MPF"),
    pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "8u", "2u", why="one finger of MPO"),
]
devices += chain("BP", "AVDD", "stack_p_foot", OUTPUT_P_UNITS, "AVDD", "eight times the MPO source",
                 unit_l="128u")
devices += chain("BN", "stack_n_foot", "AVSS", 8, "AVSS", "eight units of MNO's source", unit_w=WIDE_W, unit_l="96u")
devices += chain("SP", "float_p_foot", "AVSS", 8, "AVSS", "as MNB1", unit_w=WIDE_W, unit_l="96u")
devices += chain("SC", "cascode_p_sink", "AVSS", 24, "AVSS", "as MNB1 at a third of its current",
                 unit_w=WIDE_W, unit_l="96u")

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
devices += [
    nmos("MNC1", "cascode_n", "cascode_n", "cascode_n_foot", "AVSS", "1u", "1u", why="copy of MNC density"),
    nmos("MNC2", "cascode_n_foot", "cascode_n", "AVSS", "AVSS", "0.5u", "12u", why="triode: sets Vds of MNO"),
    pmos("MPC1", "cascode_p", "cascode_p", "cascode_p_foot", "AVDD", "3u", "1u", why="copy of MPC density"),
    pmos("MPC2", "cascode_p_foot", "cascode_p", "AVDD", "AVDD", "0.5u", "28u",
         why="triode: 0.7 V on MPO at idle, saturated at 30 uA"),
]

# input pairs
# Bulks and degeneration units sit in each pair's own N-well, tied to the tail. The tails are pins
# so that the level above can hang each well's junction on them, since extraction leaves it out.
for tail, left, right in (("tail_signal", "Y2", "Y3"), ("tail_loop", "X", "Y1")):
    for gate, drain in ((left, "p"), (right, "n")):
        source = f"source_{gate.lower()}"
        devices.append(pmos(f"MP{gate}", drain, gate, source, tail, "400u", "1u", ng=40,
                            why="W/L 400/1: 400 um2 for flicker, weak inversion for a high Cgs pole"))
        devices += chain(f"S{gate}", source, tail, PAIR_UNITS, tail,
                         "12.5k unit: linear over 0.69 V at 25/3 IB", unit_l=PAIR_L)
        devices.append(cmim(f"CS{gate}", source, tail, "16u", "16u",
                            why="0.4 pF: cancels the Cgs pole, X loop phase"))

# mirror load
# Both sides are cascoded at the same Vds, so n sees the cascode's output resistance and the
# X loop keeps its DC gain with R1 at 25 kOhm. The gates hang on p, above the cascode.
devices += [
    pmos("MPSM", "cascode_m", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 mirror cascode bias"),
    nmos("MNCM", "cascode_m", "cascode_m", "cascode_m_foot", "AVSS", "1u", "1u", why="copy of MNLC density"),
]
devices += chain("CB", "cascode_m_foot", "AVSS", 16, "AVSS", "800 kOhm: the mirror's drop and 0.13 V")
for side, drain in (("P", "p"), ("N", "n")):
    low = f"{drain}_low"
    foot = f"mirror_{side.lower()}"
    devices.append(nmos(f"MNLC{side}", drain, "cascode_m", low, "AVSS", "96u", "1u", ng=16,
                        why="W/L 96/1: cascode, low Vdsat for n at fast_hot"))
    devices.append(nmos(f"MNL{side}", low, "p", foot, "AVSS", "360u", "2u", ng=36,
                        why="W/L 360/2: 720 um2 for flicker, weak inversion for the p pole"))
    devices += chain(f"M{side}", foot, "AVSS", 1, "AVSS", "10.8k, 4 um wide: 0.27 V drop",
                     unit_w="4u", unit_l="166u")
    devices.append(cmim(f"CM{side}", foot, "AVSS", "74u", "74u", why="8 pF bypass"))

# floating class AB pair between the output gates
# CF ties gate_p to n above a few MHz, so MPO does not lag MNO in the X loop.
devices += [
    cmim("CF", "n", "gate_p", "60u", "60u", why="5.4 pF: gate_p follows n through a 0.7 V X edge"),
    pmos("MPF", "n", "float_p", "gate_p", "AVDD", "16u", "2u", why="W/L 16/2: drives gate_p through the swing"),
    nmos("MNF", "gate_p", "float_n", "n", "AVSS", "32u", "2u", ng=2,
         why="W/L 32/2: pulls gate_p down while n sits on the mirror cascode at fast_hot"),
]

# X and Z branches, identical
for out in ("X", "Z"):
    low = out.lower()
    top, bottom, foot = f"{low}_top", f"{low}_bottom", f"{low}_foot"
    devices += [
        pmos(f"MPO{out}", top, "gate_p", foot, "AVDD", "64u", "2u", ng=8, why="W/L 64/2, 8 fingers: 4 IB source"),
        pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "64u", "1u", ng=16, why="cascode: alpha = 1, low Vsg at 30 uA"),
        nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "48u", "1u", ng=16, why="cascode: alpha = 1, 36 uA at X low"),
        nmos(f"MNO{out}", bottom, "n", f"{low}_sink", "AVSS", "88u", "4u", ng=8,
             why="W/L 88/4: 352 um2 for flicker, Vgs keeps n above the mirror cascode"),
    ]
    devices += chain(f"O{out}", "AVDD", foot, OUTPUT_P_UNITS, "AVDD", "12.5 kOhm: MPO flicker",
                     unit_w=WIDE_W, unit_l="128u")
    for half in ("A", "B"):
        devices.append(cmim(f"CO{out}{half}", foot, "AVDD", "60u", "60u",
                            why="half of 10.8 pF: MPO at full gm in the X loop, 5625 um2 a MIM at most"))
    devices += chain(f"N{out}", f"{low}_sink", "AVSS", 1, "AVSS", "3 kOhm: saturated at VCM - 0.72 V",
                     unit_w=WIDE_W, unit_l="96u")

write(Path(__file__).with_suffix(".sch"), "ddcc_int1", pins, devices)
