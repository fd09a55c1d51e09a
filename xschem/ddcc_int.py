#!/usr/bin/env python3
"""DDCC of the integrators: degenerated PMOS pairs and a class AB X and Z stage."""
from pathlib import Path

from schematic import Sheet, chain as rppd_chain, cmim, nmos, pmos, well_junction, wire_load

# resistor unit, about 50 kOhm (260 Ohm/sq, w 1 um)
UNIT_W, UNIT_L = "1u", "192u"
DEGENERATION_UNITS = 6
MIRROR_UNITS = 3
OUTPUT_UNITS = 1
QUIET_UNITS = 4

# pair well, tied to the tail, with its twelve degeneration units
WELL_W, WELL_L = "28u", "212u"

TOP, BOTTOM = 0, 1100


def chain(prefix, top, bottom, units, body, why, unit_w=UNIT_W):
    return rppd_chain(prefix, top, bottom, units, unit_w, UNIT_L, body=body, why=why)


sheet = Sheet(["Y1", "Y2", "Y3", "X", "Z", "IB", "AVDD", "AVSS"])
sheet.pin("AVDD", "inout", (60, TOP), left=True)
sheet.pin("AVSS", "inout", (60, BOTTOM), left=True)
sheet.pin("IB", "inout", (60, 240), left=True)
for index, net in enumerate(["Y1", "Y2", "Y3"]):
    sheet.pin(net, "in", (60, 560 + index * 40))
sheet.wire((60, TOP), (3430, TOP))
sheet.wire((60, BOTTOM), (3430, BOTTOM))

# bias from IB
# One PMOS finger carries IB/6, so every PMOS source below is a finger count.
sheet.add(pmos("MPB", "IB", "IB", "AVDD", "AVDD", "12u", "4u", ng=6, why="W/L 12/4, 6 fingers: IB diode"), 200, 150)
sheet.wire("MPB.S", (220, TOP))
sheet.wire((60, 240), (220, 240), "MPB.D")
sheet.wire((180, 100), (180, 240))
sheet.wire((180, 100), (840, 100))
sheet.bulks(["MPB"], TOP)

# class AB stacks
# The stacks copy one output device and one floating device each, so the
# output branches idle at 8 times the stack current (4 IB). MPB1 carries the
# degeneration of one MPO finger.
sheet.string(440, [
    (pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into the VBN stack"), 150),
    (nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "4u", "2u", why="W/L 4/2: twice MNF"), 330),
    (nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "14u", "8u", ng=2, why="W 14: sets the 4 IB idle"), 450),
    (chain("BN", "stack_n_foot", "AVSS", 1, "AVSS", "as one finger of MNO"), 510),
], top=TOP, bottom=BOTTOM)
sheet.string(1100, [
    (chain("BP", "AVDD", "stack_p_foot", OUTPUT_UNITS, "AVDD", "as one finger of MPO"), 60),
    (pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "2u", "2u", why="one finger of MPO"), 120),
    (pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "8u", "2u", ng=2, why="W/L 8/2: twice MPF"), 240),
    (nmos("MNSP", "float_p", "stack_n", "float_p_foot", "AVSS", "12u", "8u", ng=2, why="IB/2 out of the VBP stack"), 450),
    (chain("SP", "float_p_foot", "AVSS", 1, "AVSS", "as MNB1"), 510),
], top=TOP, bottom=BOTTOM)
for device in ("MNB2", "MNB1", "MPB1", "MPB2"):
    sheet.diode(device)
sheet.label((440, 240), "float_n")
sheet.label((440, 390), "stack_n")
sheet.label((1100, 360), "float_p")

# cascode gates
# The lower device of each stack runs in triode and sets the driver's Vds. Both are
# long enough to cover the drop on the degeneration under MNO and MPO too.
sheet.string(660, [
    (pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", ng=1, why="1 finger: IB/6 NMOS cascode bias"), 150),
    (nmos("MNC1", "cascode_n", "cascode_n", "cascode_n_foot", "AVSS", "1u", "1u", why="copy of MNC density"), 330),
    (nmos("MNC2", "cascode_n_foot", "cascode_n", "AVSS", "AVSS", "0.5u", "12u", why="triode: sets Vds of MNO"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNC1")
sheet.wire("MNC2.G", (600, 450), (600, 285), (620, 285))
sheet.label((660, 240), "cascode_n")
sheet.string(1320, [
    (pmos("MPC2", "cascode_p_foot", "cascode_p", "AVDD", "AVDD", "0.5u", "16u", why="triode: sets Vsd of MPO"), 150),
    (pmos("MPC1", "cascode_p", "cascode_p", "cascode_p_foot", "AVDD", "0.7u", "1u", why="copy of MPC density"), 270),
    (nmos("MNSC", "cascode_p", "stack_n", "cascode_p_sink", "AVSS", "4u", "8u", why="IB/6 PMOS cascode bias"), 450),
    (chain("SC", "cascode_p_sink", "AVSS", 3, "AVSS", "as MNB1 at a third of its current"), 510),
], top=TOP, bottom=BOTTOM)
sheet.diode("MPC1")
sheet.wire("MPC2.G", (1260, 150), (1260, 315), (1280, 315))
sheet.label((1320, 360), "cascode_p")

# floating pair current
# MNSF and MPSF both copy the long diode MNBL, so its noise and that of MPSL and
# MPB reach n from both sides and cancel there. Only the four long devices add noise.
sheet.string(880, [
    (pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "6u", "4u", ng=3, why="3 fingers: IB/2 into MNBL"), 150),
    (nmos("MNBL", "quiet_n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="W/L 8/40: low gm"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNBL")
sheet.label((880, 300), "quiet_n")
sheet.string(1540, [
    (chain("QB", "AVDD", "quiet_p_foot", QUIET_UNITS, "AVDD", "200k: MPBQ flicker"), 60),
    (pmos("MPBQ", "quiet_p", "quiet_p", "quiet_p_foot", "AVDD", "4u", "8u", ng=2, why="W/L 4/8: diode of MPSF"), 300),
    (nmos("MNQ", "quiet_p", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 into MPBQ"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MPBQ")
sheet.label((1540, 380), "quiet_p")
for device in ("MPSN", "MPSC", "MPSL"):
    sheet.wire(f"{device}.G", (sheet.x(f"{device}.G"), 100))
for device in ("MPSN", "MPSC", "MPSL", "MPB1", "MPB2", "MPC2", "MPC1", "MPBQ"):
    sheet.bulks([device], TOP)
for device in ("MNB2", "MNB1", "MNC1", "MNC2", "MNBL", "MNSP", "MNSC", "MNQ"):
    sheet.bulks([device], BOTTOM)

# input pairs
# Bulks go to the tail, the common source. The degeneration units sit in the pair's own
# N-well, so their body is the tail too: with the body on AVSS their substrate capacitance
# charges differently on rising and falling DAC steps and skews the X delays by 15 ns.
for tail, left, right, x in (("tail_signal", "Y2", "Y3", 1720), ("tail_loop", "X", "Y1", 2220)):
    tail_source = "MPTS" if tail == "tail_signal" else "MPTL"
    sheet.add(pmos(tail_source, tail, "IB", "AVDD", "AVDD", "8u", "4u", ng=4,
                   why=f"4 fingers: {tail.split('_')[1]} tail 2/3 IB"), x + 80, 150)
    sheet.wire(f"{tail_source}.S", (x + 100, TOP))
    sheet.wire(f"{tail_source}.D", (x + 100, 220))
    sheet.bulks([tail_source], TOP)
    for gate, drain, pin_x in ((left, "p", x), (right, "n", x + 200)):
        source = f"source_{gate.lower()}"
        sheet.column(chain(f"S{gate}", source, tail, DEGENERATION_UNITS, tail, "50k unit: pair linear over 0.65 V"),
                     pin_x, 280, upward=True, note=(-190, -40) if pin_x == x else False)
        sheet.add(pmos(f"MP{gate}", drain, gate, source, tail, "20u", "2u", ng=2,
                       why="W/L 20/2: offset, pairs matched"), pin_x - 20, 670, note=(30, 36) if pin_x == x else False)
        sheet.wire((pin_x, 220), (pin_x, 250))
        sheet.wire((pin_x, 610), f"MP{gate}.S")
    well = f"DW{tail.split('_')[1].upper()}"
    sheet.add(well_junction(well, tail, WELL_W, WELL_L,
                            why="well on the tail: 12 units of 1 x 194 um at 2 um pitch and the pair, 24 x 208 um, 2 um margin"),
              x + 300, 280, note=(20, 50))
    sheet.wire((x, 220), (x + 300, 220), f"{well}.c0")
    sheet.label((x + 150, 220), tail)
sheet.wire("MPY2.D", (1720, 730), (2220, 730), "MPX.D")
sheet.wire("MPY3.D", (1920, 760), (2420, 760), "MPY1.D")
sheet.label((2000, 730), "p")
sheet.label((2100, 760), "n")

# mirror load
# 150 kOhm under each side cuts the mirror's flicker at n about fivefold. The
# bypass keeps the mirror pole of the X loop where the bare devices put it.
for side, drain, x in (("P", "p", 1820), ("N", "n", 2320)):
    foot = f"mirror_{side.lower()}"
    sheet.string(x, [
        (nmos(f"MNL{side}", drain, "p", foot, "AVSS", "8u", "2u", ng=2, why="W/L 8/2: p pole above the X loop"), 840),
        (chain(f"M{side}", foot, "AVSS", MIRROR_UNITS, "AVSS", "mirror degeneration"), 900),
    ], bottom=BOTTOM)
    sheet.add(cmim(f"CM{side}", foot, "AVSS", "40u", "40u", why="2.4 pF bypass"), x + 120, 930, note=(20, 40))
    sheet.wire(f"MNL{side}.S", (x + 120, 870), f"CM{side}.c0")
    sheet.wire(f"CM{side}.c1", (x + 120, BOTTOM))
    sheet.wire(f"MNL{side}.D", (x, 760 if drain == "n" else 730))
sheet.wire("MNLP.G", (1780, 785), (1820, 785), (2280, 785), "MNLN.G")

# floating class AB pair between the output gates
sheet.add(pmos("MPF", "n", "float_p", "gate_p", "AVDD", "4u", "2u", why="W/L 4/2: floating PMOS"), 2700, 500)
sheet.add(nmos("MNF", "gate_p", "float_n", "n", "AVSS", "2u", "2u", why="W/L 2/2: floating NMOS"), 2900, 500)
sheet.wire("MPF.S", (2720, 440), (2920, 440), "MNF.D")
sheet.wire("MPF.D", (2720, 560), (2920, 560), "MNF.S")
sheet.wire((2420, 760), (2720, 760), (2720, 560))
sheet.string(2720, [
    (chain("QF", "AVDD", "gate_p_foot", QUIET_UNITS, "AVDD", "200k: MPSF flicker"), 60),
    (pmos("MPSF", "gate_p", "quiet_p", "gate_p_foot", "AVDD", "4u", "8u", ng=2, why="IB/2 into gate_p: flicker"), 330),
], top=TOP)
sheet.wire("MPSF.D", (2720, 440))
sheet.string(2920, [
    (nmos("MNSF", "n", "quiet_n", "AVSS", "AVSS", "8u", "40u", ng=2, why="IB/2 out of n, L 40: flicker"), 660),
], bottom=BOTTOM)
sheet.wire("MNSF.D", (2920, 560))
sheet.bulks(["MPSF"], TOP)
sheet.bulks(["MNSF"], BOTTOM)
sheet.label((2820, 440), "gate_p")
sheet.label((2820, 560), "n")

# X and Z branches, identical
for out, x in (("X", 3120), ("Z", 3420)):
    low = out.lower()
    top, bottom, foot = f"{low}_top", f"{low}_bottom", f"{low}_foot"
    sheet.string(x, [
        (chain(f"O{out}", "AVDD", foot, OUTPUT_UNITS, "AVDD", "6 kOhm, 8 um wide: MPO flicker", unit_w="8u"), 60),
        (pmos(f"MPO{out}", top, "gate_p", foot, "AVDD", "16u", "2u", ng=8, why="W/L 16/2: 4 IB source"), 120),
        (pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "16u", "1u", ng=8, why="cascode: alpha = 1"), 300),
        (nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "24u", "1u", ng=8, why="cascode: alpha = 1"), 420),
        (nmos(f"MNO{out}", bottom, "n", f"{low}_sink", "AVSS", "30u", "2.5u", ng=8,
              why="W/L 30/2.5: gate cap sets the X loop pole"), 600),
        (chain(f"N{out}", f"{low}_sink", "AVSS", 1, "AVSS", "6 kOhm: MNO flicker", unit_w="8u"), 660),
    ], top=TOP, bottom=BOTTOM)
    sheet.bulks([f"MPO{out}", f"MPC{out}"], TOP)
    sheet.bulks([f"MNC{out}", f"MNO{out}"], BOTTOM)
    sheet.label((x, 360), out)
sheet.wire((2920, 440), (3000, 440), (3000, 120), "MPOX.G")
sheet.wire((3000, 210), (3340, 210), (3340, 120), "MPOZ.G")
sheet.wire((2920, 560), (3040, 560), (3040, 600), "MNOX.G")
sheet.wire((3040, 600), (3040, 720), (3360, 720), (3360, 600), "MNOZ.G")
sheet.wire((3120, 360), (3220, 360), (3220, 800), (3700, 800))
sheet.wire((3420, 360), (3700, 360))
sheet.pin("X", "inout", (3700, 800))
sheet.pin("Z", "inout", (3700, 360))

# wire loads
loads = [("n", "10f"), ("p", "10f"), ("gate_p", "10f"), ("X", "20f"), ("Z", "20f"),
         ("tail_signal", "5f"), ("tail_loop", "5f")]
sheet.loads([wire_load(f"CW_{net}", net, farad) for net, farad in loads], 300, 1220, spacing=220)

sheet.write(Path(__file__).with_suffix(".sch"), "ddcc_int")
