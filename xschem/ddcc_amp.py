#!/usr/bin/env python3
"""DDCC of the instrumentation amplifier: large PMOS pairs and a class AB X and Z stage."""
from pathlib import Path

from schematic import Sheet, chain, cmim, nmos, pmos, well_junction, wire_load

TOP, BOTTOM = 0, 900


def resistor(name, top, bottom, units, w, l, why, body="AVSS"):
    return chain(name, top, bottom, units, w, l, body=body, why=why)


sheet = Sheet(["Y1", "Y2", "Y3", "X", "Z", "IB", "AVDD", "AVSS"])
sheet.pin("AVDD", "inout", (60, TOP), left=True)
sheet.pin("AVSS", "inout", (60, BOTTOM), left=True)
sheet.pin("IB", "inout", (60, 240), left=True)
for index, net in enumerate(["Y1", "Y2", "Y3"]):
    sheet.pin(net, "in", (60, 600 + index * 40))
sheet.wire((60, TOP), (4010, TOP))
sheet.wire((60, BOTTOM), (4150, BOTTOM))

# bias from IB
# One PMOS finger of 2/4 carries IB/4, so every PMOS source below is a finger count.
sheet.add(pmos("MPB", "IB", "IB", "AVDD", "AVDD", "8u", "4u", ng=4, why="4 fingers of 2/4: IB diode"), 200, 150)
sheet.wire("MPB.S", (220, TOP))
sheet.wire((60, 240), (220, 240), "MPB.D")
sheet.wire((180, 100), (180, 240))
sheet.wire((180, 100), (1060, 100))
sheet.bulks(["MPB"], TOP)

# quiet currents
# Every quiet sink copies MNBL with the same 0.15 V of degeneration, and MPSF copies MPBQ,
# which carries the sum of the sinks, so the currents into gate_p and out of m and n
# balance exactly. The noise of MNBL, MPSL and MPB then cancels at gate_p, and MNQ and
# MPBQ run at MPSF's own current because a mirror ratio would scale their noise.
sheet.string(880, [
    (pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into MNBL"), 150),
    (nmos("MNBL", "quiet_n", "quiet_n", "quiet_n_foot", "AVSS", "100u", "10u", ng=10, why="W/L 100/10: quiet IB/4 diode"), 450),
    (resistor("QL", "quiet_n_foot", "AVSS", 1, "1u", "462u", "120k: 0.15 V"), 510),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNBL")
sheet.label((880, 300), "quiet_n")
sheet.string(1760, [
    (resistor("QP", "AVDD", "quiet_p_foot", 1, "2u", "616u", "80k: 0.3 V under a high gate_p", body="AVDD"), 60),
    (pmos("MPBQ", "quiet_p", "quiet_p", "quiet_p_foot", "AVDD", "120u", "10u", ng=12, why="as MPSF"), 120),
    (nmos("MNQ", "quiet_p", "quiet_n", "quiet_q_foot", "AVSS", "300u", "10u", ng=30, why="3 MNBL: 3/4 IB into MPBQ"), 450),
    (resistor("QQ", "quiet_q_foot", "AVSS", 1, "3u", "462u", "40k as MNBL"), 510),
], top=TOP, bottom=BOTTOM)
sheet.diode("MPBQ")
sheet.label((1760, 300), "quiet_p")

# class AB stacks
# Each stack copies half an output device and the floating device at its idle density,
# so the X and Z branches idle at twice the stack current (IB/2).
sheet.string(440, [
    (pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the VBN stack"), 150),
    (nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "8u", "2u", ng=2, why="2 MNF"), 330),
    (nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "100u", "10u", ng=10, why="half of MNO"), 450),
    (resistor("BN", "stack_n_foot", "AVSS", 1, "4u", "93u", "6k as half of MNO"), 510),
], top=TOP, bottom=BOTTOM)
sheet.string(1320, [
    (resistor("BP", "AVDD", "stack_p_foot", 1, "4u", "124u", "8k as half of MPO", body="AVDD"), 60),
    (pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "100u", "10u", ng=10, why="half of MPO"), 120),
    (pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "16u", "2u", ng=2, why="2 MPF"), 240),
    (nmos("MNSP", "float_p", "quiet_n", "stack_sink_foot", "AVSS", "100u", "10u", ng=10,
          why="as MNBL: IB/4 out of the VBP stack"), 450),
    (resistor("BS", "stack_sink_foot", "AVSS", 1, "1u", "462u", "as MNBL"), 510),
], top=TOP, bottom=BOTTOM)
for device in ("MNB2", "MNB1", "MPB1", "MPB2"):
    sheet.diode(device)
sheet.label((440, 240), "float_n")
sheet.label((1320, 360), "float_p")

# cascode gates
sheet.string(660, [
    (pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the NMOS cascode diode"), 150),
    (nmos("MNBC", "cascode_n", "cascode_n", "AVSS", "AVSS", "0.5u", "10u", why="W/L 0.5/10: cascode_n near 1.35 V"), 450),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNBC")
sheet.label((660, 300), "cascode_n")
sheet.string(1540, [
    (pmos("MPBC", "cascode_p", "cascode_p", "AVDD", "AVDD", "0.5u", "10u", why="W/L 0.5/10: cascode_p 2.0 V under AVDD"), 150),
    (nmos("MNSC", "cascode_p", "quiet_n", "cascode_sink_foot", "AVSS", "100u", "10u", ng=10, why="as MNBL: IB/4 out of MPBC"), 450),
    (resistor("SC", "cascode_sink_foot", "AVSS", 1, "1u", "462u", "as MNBL"), 510),
], top=TOP, bottom=BOTTOM)
sheet.diode("MPBC")
sheet.label((1540, 300), "cascode_p")

# fold gate
# A replica of the mirror diode, 50 mV higher, under a replica of MNCG puts m 60 mV above p.
# Then at a low VA the loop pair loses its m side first, which pulls X up, and the
# Y1 loop cannot latch low.
sheet.string(1100, [
    (pmos("MPSR", "fold_gate", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the fold replica"), 150),
    (nmos("MNCD", "fold_gate", "fold_gate", "fold_replica", "AVSS", "20u", "2u", ng=2, why="MNCG at its density"), 330),
    (nmos("MNRP", "fold_replica", "fold_replica", "fold_replica_foot", "AVSS", "20u", "10u", ng=2, why="MNLP at its density"), 450),
    (resistor("FR", "fold_replica_foot", "AVSS", 2, "1u", "539u", "280k: 0.35 V"), 510),
], top=TOP, bottom=BOTTOM)
sheet.diode("MNCD")
sheet.diode("MNRP")
sheet.label((1100, 240), "fold_gate")
for device in ("MPSN", "MPSC", "MPSL", "MPSR"):
    sheet.wire(f"{device}.G", (sheet.x(f"{device}.G"), 100))
for device in ("MPSN", "MPSC", "MPSL", "MPSR", "MPB1", "MPB2", "MPBC", "MPBQ"):
    sheet.bulks([device], TOP)
for device in ("MNB2", "MNB1", "MNBC", "MNBL", "MNCD", "MNRP", "MNSP", "MNSC", "MNQ"):
    sheet.bulks([device], BOTTOM)

# input pairs
# Bulks go to the tail, the common source, and each pair has its own N-well.
for tail, left, right, x, well in (("tail_signal", "Y2", "Y3", 2050, "DWS"), ("tail_loop", "X", "Y1", 2550, "DWL")):
    tail_source = "MPTS" if tail == "tail_signal" else "MPTL"
    sheet.add(pmos(tail_source, tail, "IB", "AVDD", "AVDD", "40u", "4u", ng=20,
                   why=f"20 fingers: {tail.split('_')[1]} tail 5 IB"), x + 80, 150)
    sheet.wire(f"{tail_source}.S", (x + 100, TOP))
    sheet.wire(f"{tail_source}.D", (x + 100, 220))
    sheet.bulks([tail_source], TOP)
    for gate, drain, pin_x in ((left, "p", x), (right, "m", x + 200)):
        sheet.add(pmos(f"MP{gate}", drain, gate, tail, tail, "4000u", "10u", ng=400,
                       why="W/L 4000/10, 40000 um2: flicker"), pin_x - 20, 300,
                  note=(30, 36) if pin_x == x else False)
        sheet.wire(f"MP{gate}.B", f"MP{gate}.S", (pin_x, 220))
    sheet.add(well_junction(well, tail, "316u", "316u",
                            why=f"{tail.split('_')[1]} pair well: 800 fingers of 10/10, 2 um margin"),
              x + 300, 250, note=(20, 50))
    sheet.wire((x, 220), (x + 300, 220), f"{well}.c0")
    sheet.label((x + 150, 220), tail)
sheet.wire("MPY2.D", (2050, 380), (2550, 380), "MPX.D")
sheet.wire("MPY3.D", (2250, 410), (2750, 410), "MPY1.D")
sheet.label((2400, 380), "p")
sheet.label((2450, 410), "m")

# mirror load and fold
# MNCG folds the difference of the pair currents up into gate_p, so m stays put and
# n, the driver gate, can sit as low as the drivers need.
for side, drain, x in (("P", "p", 2150), ("N", "m", 2650)):
    sheet.string(x, [
        (nmos(f"MNL{side}", drain, "p", f"mirror_{side.lower()}", "AVSS", "400u", "10u", ng=40, why="W/L 400/10: flicker"), 500),
        (resistor(f"L{side}", f"mirror_{side.lower()}", "AVSS", 1, "8u", "370u", "12k: 0.3 V, mirror flicker down"), 560),
    ], bottom=BOTTOM)
    sheet.wire(f"MNL{side}.D", (x, 410 if drain == "m" else 380))
    sheet.bulks([f"MNL{side}"], BOTTOM)
sheet.wire("MNLP.G", (2110, 440), (2150, 440), (2610, 440), "MNLN.G")
sheet.string(2950, [
    (nmos("MNCG", "gate_p", "fold_gate", "m", "AVSS", "40u", "2u", ng=4, why="W/L 40/2: folds m into gate_p"), 500),
    (nmos("MNSM", "m", "quiet_n", "fold_foot", "AVSS", "200u", "10u", ng=20, why="2 MNBL: IB/2 out of m"), 650),
    (resistor("SM", "fold_foot", "AVSS", 1, "1u", "231u", "60k as MNBL"), 710),
], bottom=BOTTOM)
sheet.wire((2750, 410), (2880, 410), (2880, 575), (2950, 575))
sheet.wire("MNCG.D", (2950, 440), (3150, 440))
sheet.bulks(["MNCG", "MNSM"], BOTTOM)

# floating class AB pair between the output gates
sheet.add(pmos("MPF", "n", "float_p", "gate_p", "AVDD", "8u", "2u", why="W/L 8/2: floating PMOS"), 3130, 500)
sheet.add(nmos("MNF", "gate_p", "float_n", "n", "AVSS", "4u", "2u", why="W/L 4/2: floating NMOS"), 3330, 500)
sheet.wire("MPF.S", (3150, 440), (3350, 440), "MNF.D")
sheet.wire("MPF.D", (3150, 560), (3350, 560), "MNF.S")
sheet.string(3150, [
    (resistor("PF", "AVDD", "source_foot", 1, "2u", "616u", "as MPBQ", body="AVDD"), 60),
    (pmos("MPSF", "gate_p", "quiet_p", "source_foot", "AVDD", "120u", "10u", ng=12,
          why="W/L 120/10: 3/4 IB into gate_p, flicker"), 120),
], top=TOP)
sheet.wire("MPSF.D", (3150, 440))
sheet.string(3350, [
    (nmos("MNSF", "n", "quiet_n", "sink_foot", "AVSS", "100u", "10u", ng=10, why="as MNBL: IB/4 out of n"), 660),
    (resistor("SF", "sink_foot", "AVSS", 1, "1u", "462u", "as MNBL"), 720),
], bottom=BOTTOM)
sheet.wire("MNSF.D", (3350, 560))
sheet.bulks(["MPSF"], TOP)
sheet.bulks(["MNSF"], BOTTOM)
sheet.label((3250, 440), "gate_p")
sheet.label((3250, 560), "n")

# X and Z branches, identical
for out, x in (("X", 3700), ("Z", 4000)):
    name = out.lower()
    source, top, bottom, foot = f"{name}_source", f"{name}_top", f"{name}_bottom", f"{name}_foot"
    sheet.string(x, [
        (resistor(f"S{out}", "AVDD", source, 1, "8u", "124u", "4k: 0.22 V at 55 uA", body="AVDD"), 60),
        (pmos(f"MPO{out}", top, "gate_p", source, "AVDD", "200u", "10u", ng=20,
              why="W/L 200/10, 2000 um2: flicker against gate load"), 120),
        (pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "100u", "1u", ng=4, why="cascode: alpha = 1"), 300),
        (nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "80u", "1u", ng=8, why="cascode: alpha = 1"), 420),
        (nmos(f"MNO{out}", bottom, "n", foot, "AVSS", "200u", "10u", ng=20,
              why="W/L 200/10, 2000 um2: flicker against gate load"), 600),
        (resistor(f"N{out}", foot, "AVSS", 1, "8u", "93u", "3k: 0.17 V at 55 uA"), 660),
    ], top=TOP, bottom=BOTTOM)
    sheet.bulks([f"MPO{out}", f"MPC{out}"], TOP)
    sheet.bulks([f"MNC{out}", f"MNO{out}"], BOTTOM)
    sheet.label((x, 360), out)
sheet.wire((3350, 440), (3580, 440), (3580, 120), "MPOX.G")
sheet.wire((3580, 210), (3920, 210), (3920, 120), "MPOZ.G")
sheet.wire((3350, 560), (3620, 560), (3620, 600), "MNOX.G")
sheet.wire((3620, 600), (3620, 720), (3940, 720), (3940, 600), "MNOZ.G")
sheet.wire((3700, 360), (3800, 360), (3800, 800), (4300, 800))
sheet.wire((4000, 360), (4300, 360))
sheet.pin("X", "inout", (4300, 800))
sheet.pin("Z", "inout", (4300, 360))

# Z load
# Without it the 10 mV step overshoots by 24 % at slow_cold and rings for 5 us, because
# X and Z are coupled through the 80 pF pair gates on tail_loop.
sheet.add(cmim("CZ", "Z", "AVSS", "72u", "72u", why="7.8 pF: damps the Y1 loop"), 4150, 480, note=(20, 60))
sheet.wire((4150, 360), "CZ.c0")
sheet.wire("CZ.c1", (4150, BOTTOM))

# wire loads
loads = (("n", "10f"), ("p", "10f"), ("m", "10f"), ("gate_p", "10f"), ("X", "20f"),
         ("Z", "20f"), ("tail_signal", "5f"), ("tail_loop", "5f"))
sheet.loads([wire_load(f"CW_{net}", net, farad) for net, farad in loads], 300, 1000, spacing=220)

sheet.write(Path(__file__).with_suffix(".sch"), "ddcc_amp")
