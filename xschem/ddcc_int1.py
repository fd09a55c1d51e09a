#!/usr/bin/env python3
"""DDCC of the first integrator: low-noise pairs, mirror and class AB X and Z stage."""
from pathlib import Path

from schematic import Sheet, chain as rppd_chain, cmim, nmos, pmos

# resistor units (260 Ohm/sq)
NARROW_W, NARROW_L = "1u", "192u"   # 50 kOhm
PAIR_L = "48u"                      # 12.5 kOhm at w 1u
WIDE_W = "8u"

# one PMOS finger of 2/4 um carries IB/6
TAIL_FINGERS = 50
PAIR_UNITS = 2
OUTPUT_P_UNITS = 3
QUIET_UNITS = 4

TOP, BOTTOM = 0, 1150


def chain(prefix, top, bottom, units, body, why, unit_w=NARROW_W, unit_l=NARROW_L):
    return rppd_chain(prefix, top, bottom, units, unit_w, unit_l, body=body, why=why)


def fingers(count, width=2):
    return f"{count * width}u"


sheet = Sheet(["Y1", "Y2", "Y3", "X", "Z", "IB", "AVDD", "AVSS", "tail_signal", "tail_loop"])
sheet.pin("AVDD", "inout", (60, TOP), left=True)
sheet.pin("AVSS", "inout", (60, BOTTOM), left=True)
sheet.pin("IB", "inout", (60, 240), left=True)
for index, net in enumerate(["Y1", "Y2", "Y3"]):
    sheet.pin(net, "in", (60, 600 + index * 40))
for index, net in enumerate(["tail_signal", "tail_loop"]):
    sheet.pin(net, "inout", (60, 760 + index * 40), left=True)
sheet.wire((60, TOP), (4830, TOP))
sheet.wire((60, BOTTOM), (4830, BOTTOM))

# bias from IB
sheet.add(pmos("MPB", "IB", "IB", "AVDD", "AVDD", "12u", "4u", ng=6, why="W/L 12/4, 6 fingers: IB diode"), 200, 150)
sheet.wire("MPB.S", (220, TOP))
sheet.wire((60, 240), (220, 240), "MPB.D")
sheet.wire((180, 100), (180, 240))
sheet.wire((180, 100), (1060, 100))
sheet.bulks(["MPB"], TOP)

# class AB stacks
# MNB1 and MPB1 are one finger of MNO and MPO over eight times their source
# resistance, so the output branches idle at 8 times the stack current (16/3 IB).
# At half that idle, X overshot by 50 mV after a 0.7 V step that followed a long stay
# at the other DAC level (fast_hot), because MNO turned off and n had to come back.
sheet.string(440, [
    (pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "8u", "4u", ng=4,
          why="4 fingers: 2/3 IB into the VBN stack, output idle for the 28 uA X step"), 150),
    (nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "64u", "2u", ng=4, why="W/L 64/2: twice MNF"), 330),
    (nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "11u", "4u", why="one finger of MNO"), 450),
    (chain("BN", "stack_n_foot", "AVSS", 8, "AVSS", "eight units of MNO's source", unit_w=WIDE_W, unit_l="96u"), 510),
], top=TOP, bottom=BOTTOM)
sheet.string(1640, [
    (chain("BP", "AVDD", "stack_p_foot", OUTPUT_P_UNITS, "AVDD", "eight times the MPO source", unit_l="128u"), 60),
    (pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "8u", "2u", why="one finger of MPO"), 240),
    (pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "32u", "2u", ng=4, why="W/L 32/2: twice MPF"), 360),
    (nmos("MNSP", "float_p", "stack_n", "float_p_foot", "AVSS", "11u", "4u", why="2/3 IB out of the VBP stack"), 570),
    (chain("SP", "float_p_foot", "AVSS", 8, "AVSS", "as MNB1", unit_w=WIDE_W, unit_l="96u"), 630),
], top=TOP, bottom=BOTTOM)
sheet.string(1860, [
    (pmos("MPC2", "cascode_p_foot", "cascode_p", "AVDD", "AVDD", "0.5u", "28u",
          why="triode: 0.7 V on MPO at idle, saturated at 30 uA"), 150),
    (pmos("MPC1", "cascode_p", "cascode_p", "cascode_p_foot", "AVDD", "3u", "1u", why="copy of MPC density"), 270),
    (nmos("MNSC", "cascode_p", "stack_n", "cascode_p_sink", "AVSS", "3.6u", "4u", why="2/9 IB PMOS cascode bias"), 450),
], top=TOP)
sheet.column(chain("SC", "cascode_p_sink", "AVSS", 24, "AVSS", "as MNB1 at a third of its current",
                   unit_w=WIDE_W, unit_l="96u"), 1860, 510, rows=8)
sheet.wire("RSC23.M", (2180, BOTTOM))
for device in ("MNB2", "MNB1", "MPB1", "MPB2"):
    sheet.diode(device)
sheet.label((440, 240), "float_n")
sheet.label((440, 390), "stack_n")
sheet.label((1640, 480), "float_p")

# cascode gates
sheet.string(660, [
    (pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 NMOS cascode bias"), 150),
    (nmos("MNC1", "cascode_n", "cascode_n", "cascode_n_foot", "AVSS", "1u", "1u", why="copy of MNC density"), 330),
    (nmos("MNC2", "cascode_n_foot", "cascode_n", "AVSS", "AVSS", "0.5u", "12u", why="triode: sets Vds of MNO"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNC1")
sheet.wire("MNC2.G", (600, 450), (600, 285), (620, 285))
sheet.label((660, 240), "cascode_n")
sheet.diode("MPC1")
sheet.wire("MPC2.G", (1800, 150), (1800, 315), (1820, 315))
sheet.label((1860, 360), "cascode_p")

# floating pair current
# MNSF and MPSF both copy the long diode MNBL, so its noise and that of MPSL and
# MPB reach n from both sides and cancel there. Only the four long devices add noise.
sheet.string(880, [
    (pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into MNBL"), 150),
    (nmos("MNBL", "quiet_n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="W/L 8/40: low gm"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNBL")
sheet.label((880, 300), "quiet_n")
sheet.string(2400, [
    (chain("QB", "AVDD", "quiet_p_foot", QUIET_UNITS, "AVDD", "200k: MPBQ flicker"), 60),
    (pmos("MPBQ", "quiet_p", "quiet_p", "quiet_p_foot", "AVDD", "4u", "8u", ng=2, why="W/L 4/8: diode of MPSF"), 300),
    (nmos("MNQ", "quiet_p", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 into MPBQ"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MPBQ")
sheet.label((2400, 380), "quiet_p")

# mirror cascode bias
sheet.string(1100, [
    (pmos("MPSM", "cascode_m", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 mirror cascode bias"), 150),
    (nmos("MNCM", "cascode_m", "cascode_m", "cascode_m_foot", "AVSS", "1u", "1u", why="copy of MNLC density"), 330),
], top=TOP)
sheet.column(chain("CB", "cascode_m_foot", "AVSS", 16, "AVSS", "800 kOhm: the mirror's drop and 0.13 V"),
             1100, 390, rows=6)
sheet.wire("RCB15.M", (1420, BOTTOM))
sheet.diode("MNCM")
sheet.label((1100, 240), "cascode_m")
for device in ("MPSN", "MPSC", "MPSL", "MPSM"):
    sheet.wire(f"{device}.G", (sheet.x(f"{device}.G"), 100))
for device in ("MPSN", "MPSC", "MPSL", "MPSM", "MPB1", "MPB2", "MPC2", "MPC1", "MPBQ"):
    sheet.bulks([device], TOP)
for device in ("MNB2", "MNB1", "MNC1", "MNC2", "MNBL", "MNCM", "MNSP", "MNSC", "MNQ"):
    sheet.bulks([device], BOTTOM)

# input pairs
# Bulks and degeneration units sit in each pair's own N-well, tied to the tail. The tails are pins
# so that the level above can hang each well's junction on them, since extraction leaves it out.
for tail, left, right, x in (("tail_signal", "Y2", "Y3", 2700), ("tail_loop", "X", "Y1", 3300)):
    tail_source = "MPTS" if tail == "tail_signal" else "MPTL"
    sheet.add(pmos(tail_source, tail, "IB", "AVDD", "AVDD", fingers(TAIL_FINGERS), "4u", ng=TAIL_FINGERS,
                   why=f"50 fingers: {tail.split('_')[1]} tail 25/3 IB, pair gm"), x + 110, 150)
    sheet.wire(f"{tail_source}.S", (x + 130, TOP))
    sheet.wire(f"{tail_source}.D", (x + 130, 220))
    sheet.bulks([tail_source], TOP)
    for gate, drain, pin_x in ((left, "p", x), (right, "n", x + 260)):
        source = f"source_{gate.lower()}"
        first = pin_x == x
        sheet.column(chain(f"S{gate}", source, tail, PAIR_UNITS, tail,
                           "12.5k unit: linear over 0.69 V at 25/3 IB", unit_l=PAIR_L),
                     pin_x, 280, upward=True, note=(-200, 60) if first else False)
        sheet.add(pmos(f"MP{gate}", drain, gate, source, tail, "400u", "1u", ng=40,
                       why="W/L 400/1: 400 um2 for flicker, weak inversion for a high Cgs pole"),
                  pin_x - 20, 430, note=(30, 36) if first else False)
        sheet.add(cmim(f"CS{gate}", source, tail, "16u", "16u", why="0.4 pF: cancels the Cgs pole, X loop phase"),
                  pin_x + 110, 325, rot=2, flip=1, note=(20, -60) if first else False)
        sheet.wire((pin_x, 220), (pin_x, 250))
        sheet.wire((pin_x, 370), f"MP{gate}.S")
        sheet.wire(f"CS{gate}.c1", (pin_x + 110, 220))
        sheet.wire(f"CS{gate}.c0", (pin_x + 110, 385), (pin_x, 385))
    sheet.wire((x, 220), (x + 370, 220))
    sheet.label((x + 190, 220), tail)
sheet.wire("MPY2.D", (2700, 490), (3300, 490), "MPX.D")
sheet.wire("MPY3.D", (2960, 520), (3560, 520), "MPY1.D")
sheet.label((3100, 490), "p")
sheet.label((3200, 520), "n")

# mirror load
# Both sides are cascoded at the same Vds, so n sees the cascode's output resistance and the
# X loop keeps its DC gain with R1 at 25 kOhm. The gates hang on p, above the cascode.
for side, drain, x in (("P", "p", 2830), ("N", "n", 3430)):
    low = f"{drain}_low"
    foot = f"mirror_{side.lower()}"
    first = side == "P"
    sheet.string(x, [
        (nmos(f"MNLC{side}", drain, "cascode_m", low, "AVSS", "96u", "1u", ng=16,
              why="W/L 96/1: cascode, low Vdsat for n at fast_hot"), 600),
        (nmos(f"MNL{side}", low, "p", foot, "AVSS", "360u", "2u", ng=36,
              why="W/L 360/2: 720 um2 for flicker, weak inversion for the p pole"), 720),
        (chain(f"M{side}", foot, "AVSS", 1, "AVSS", "10.8k, 4 um wide: 0.27 V drop", unit_w="4u", unit_l="166u"), 780),
    ], bottom=BOTTOM)
    sheet.add(cmim(f"CM{side}", foot, "AVSS", "74u", "74u", why="8 pF bypass"), x + 130, 810, note=(20, 50))
    sheet.wire(f"MNL{side}.S", (x + 130, 750), f"CM{side}.c0")
    sheet.wire(f"CM{side}.c1", (x + 130, BOTTOM))
    sheet.wire(f"MNLC{side}.D", (x, 520 if drain == "n" else 490))
    sheet.bulks([f"MNLC{side}", f"MNL{side}"], BOTTOM)
sheet.wire("MNLP.G", (2750, 720), (2750, 540), (2830, 540))
sheet.wire((2750, 700), (3390, 700), "MNLN.G")

# floating class AB pair between the output gates
# CF ties gate_p to n above a few MHz, so MPO does not lag MNO in the X loop.
sheet.add(pmos("MPF", "n", "float_p", "gate_p", "AVDD", "16u", "2u", why="W/L 16/2: drives gate_p through the swing"),
          3830, 500, note=(-170, 60))
sheet.add(cmim("CF", "n", "gate_p", "60u", "60u", why="5.4 pF: gate_p follows n through a 0.7 V X edge"),
          3950, 500, rot=2, flip=1, note=(-20, 140))
sheet.add(nmos("MNF", "gate_p", "float_n", "n", "AVSS", "32u", "2u", ng=2,
               why="W/L 32/2: pulls gate_p down while n sits on the mirror cascode at fast_hot"), 4030, 500, note=(30, 40))
sheet.wire("MPF.S", (3850, 440), (4050, 440), "MNF.D")
sheet.wire("MPF.D", (3850, 560), (4050, 560), "MNF.S")
sheet.wire("CF.c1", (3950, 440))
sheet.wire("CF.c0", (3950, 560))
sheet.wire((3560, 520), (3790, 520), (3790, 560), (3850, 560))
sheet.string(3850, [
    (chain("QF", "AVDD", "gate_p_foot", QUIET_UNITS, "AVDD", "200k: MPSF flicker"), 60),
    (pmos("MPSF", "gate_p", "quiet_p", "gate_p_foot", "AVDD", "4u", "8u", ng=2, why="IB/2 into gate_p: flicker"), 300),
], top=TOP)
sheet.wire("MPSF.D", (3850, 440))
sheet.string(4050, [
    (nmos("MNSF", "n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 out of n, L 40: flicker"), 680),
], bottom=BOTTOM)
sheet.wire("MNSF.D", (4050, 560))
sheet.bulks(["MPSF"], TOP)
sheet.bulks(["MNSF"], BOTTOM)
sheet.label((4000, 440), "gate_p")
sheet.label((4000, 560), "n")

# X and Z branches, identical
for out, x in (("X", 4400), ("Z", 4800)):
    low = out.lower()
    top, bottom, foot = f"{low}_top", f"{low}_bottom", f"{low}_foot"
    sheet.string(x, [
        (chain(f"O{out}", "AVDD", foot, OUTPUT_P_UNITS, "AVDD", "12.5 kOhm: MPO flicker", unit_w=WIDE_W, unit_l="128u"), 60),
        (pmos(f"MPO{out}", top, "gate_p", foot, "AVDD", "64u", "2u", ng=8, why="W/L 64/2, 8 fingers: 4 IB source"), 240),
        (pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "64u", "1u", ng=16, why="cascode: alpha = 1, low Vsg at 30 uA"), 400),
        (nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "48u", "1u", ng=16, why="cascode: alpha = 1, 36 uA at X low"), 520),
        (nmos(f"MNO{out}", bottom, "n", f"{low}_sink", "AVSS", "88u", "4u", ng=8,
              why="W/L 88/4: 352 um2 for flicker, Vgs keeps n above the mirror cascode"), 680),
        (chain(f"N{out}", f"{low}_sink", "AVSS", 1, "AVSS", "3 kOhm: saturated at VCM - 0.72 V", unit_w=WIDE_W, unit_l="96u"), 740),
    ], top=TOP, bottom=BOTTOM)
    for index, half in enumerate(("A", "B")):
        cap_x = x + 170 + index * 90
        sheet.add(cmim(f"CO{out}{half}", foot, "AVDD", "60u", "60u",
                       why="half of 10.8 pF: MPO at full gm in the X loop, 5625 um2 a MIM at most"),
                  cap_x, 150, rot=2, flip=1, note=(-60, -110) if index == 0 else False)
        sheet.wire(f"CO{out}{half}.c1", (cap_x, TOP))
        sheet.wire(f"CO{out}{half}.c0", (cap_x, 210), (x, 210))
    sheet.bulks([f"MPO{out}", f"MPC{out}"], TOP)
    sheet.bulks([f"MNC{out}", f"MNO{out}"], BOTTOM)
    sheet.label((x, 460), out)
sheet.wire((4050, 440), (4300, 440), (4300, 240), "MPOX.G")
sheet.wire((4300, 320), (4700, 320), (4700, 240), "MPOZ.G")
sheet.wire((4050, 560), (4320, 560), (4320, 680), "MNOX.G")
sheet.wire((4320, 680), (4320, 820), (4720, 820), (4720, 680), "MNOZ.G")
sheet.wire((4400, 460), (4520, 460), (4520, 900), (5100, 900))
sheet.wire((4800, 460), (5100, 460))
sheet.pin("X", "inout", (5100, 900))
sheet.pin("Z", "inout", (5100, 460))

sheet.write(Path(__file__).with_suffix(".sch"), "ddcc_int1")
