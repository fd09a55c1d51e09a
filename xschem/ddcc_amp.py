#!/usr/bin/env python3
"""DDCC of the instrumentation amplifier: large PMOS pairs and a class AB X and Z stage."""
from pathlib import Path

from schematic import chain, cmim, nmos, pmos, well_junction, wire_load, write

pins = [("Y1", "in"), ("Y2", "in"), ("Y3", "in"), ("X", "inout"), ("Z", "inout"),
        ("IB", "inout"), ("AVDD", "inout"), ("AVSS", "inout")]

devices = []


def resistor(name, top, bottom, units, w, l, why, body="AVSS"):
    return chain(name, top, bottom, units, w, l, body=body, why=why)


# bias from IB
# One PMOS finger of 2/4 carries IB/4, so every PMOS source below is a finger count.
devices += [
    pmos("MPB", "IB", "IB", "AVDD", "AVDD", "8u", "4u", ng=4, why="4 fingers of 2/4: IB diode"),
    pmos("MPTS", "tail_signal", "IB", "AVDD", "AVDD", "40u", "4u", ng=20, why="20 fingers: signal tail 5 IB"),
    pmos("MPTL", "tail_loop", "IB", "AVDD", "AVDD", "40u", "4u", ng=20, why="20 fingers: loop tail 5 IB"),
    pmos("MPSN", "float_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the VBN stack"),
    pmos("MPSL", "quiet_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into MNBL"),
    pmos("MPSC", "cascode_n", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the NMOS cascode diode"),
    pmos("MPSR", "fold_gate", "IB", "AVDD", "AVDD", "2u", "4u", why="IB/4 into the fold replica"),
]

# quiet currents
# Every quiet sink copies MNBL with the same 0.15 V of degeneration, and MPSF copies MPBQ,
# which carries the sum of the sinks, so the currents into gate_p and out of m and n
# balance exactly. The noise of MNBL, MPSL and MPB then cancels at gate_p, and MNQ and
# MPBQ run at MPSF's own current because a mirror ratio would scale their noise.
devices += [
    nmos("MNBL", "quiet_n", "quiet_n", "quiet_n_foot", "AVSS", "100u", "10u", ng=10, why="W/L 100/10: quiet IB/4 diode"),
    nmos("MNSF", "n", "quiet_n", "sink_foot", "AVSS", "100u", "10u", ng=10, why="as MNBL: IB/4 out of n"),
    nmos("MNSM", "m", "quiet_n", "fold_foot", "AVSS", "200u", "10u", ng=20, why="2 MNBL: IB/2 out of m"),
    nmos("MNQ", "quiet_p", "quiet_n", "quiet_q_foot", "AVSS", "300u", "10u", ng=30, why="3 MNBL: 3/4 IB into MPBQ"),
    pmos("MPBQ", "quiet_p", "quiet_p", "quiet_p_foot", "AVDD", "120u", "10u", ng=12, why="as MPSF"),
    pmos("MPSF", "gate_p", "quiet_p", "source_foot", "AVDD", "120u", "10u", ng=12,
         why="W/L 120/10: 3/4 IB into gate_p, flicker"),
]
devices += resistor("QL", "quiet_n_foot", "AVSS", 1, "1u", "462u", "120k: 0.15 V")
devices += resistor("SF", "sink_foot", "AVSS", 1, "1u", "462u", "as MNBL")
devices += resistor("SM", "fold_foot", "AVSS", 1, "1u", "231u", "60k as MNBL")
devices += resistor("QQ", "quiet_q_foot", "AVSS", 1, "3u", "462u", "40k as MNBL")
devices += resistor("QP", "AVDD", "quiet_p_foot", 1, "2u", "616u", "80k: 0.3 V under a high gate_p", body="AVDD")
devices += resistor("PF", "AVDD", "source_foot", 1, "2u", "616u", "as MPBQ", body="AVDD")

# class AB stacks
# Each stack copies half an output device and the floating device at its idle density,
# so the X and Z branches idle at twice the stack current (IB/2).
devices += [
    nmos("MNB2", "float_n", "float_n", "stack_n", "AVSS", "8u", "2u", ng=2, why="2 MNF"),
    nmos("MNB1", "stack_n", "stack_n", "stack_n_foot", "AVSS", "100u", "10u", ng=10, why="half of MNO"),
    nmos("MNSP", "float_p", "quiet_n", "stack_sink_foot", "AVSS", "100u", "10u", ng=10, why="as MNBL: IB/4 out of the VBP stack"),
    pmos("MPB2", "float_p", "float_p", "stack_p", "AVDD", "16u", "2u", ng=2, why="2 MPF"),
    pmos("MPB1", "stack_p", "stack_p", "stack_p_foot", "AVDD", "100u", "10u", ng=10, why="half of MPO"),
]
devices += resistor("BN", "stack_n_foot", "AVSS", 1, "4u", "93u", "6k as half of MNO")
devices += resistor("BS", "stack_sink_foot", "AVSS", 1, "1u", "462u", "as MNBL")
devices += resistor("BP", "AVDD", "stack_p_foot", 1, "4u", "124u", "8k as half of MPO", body="AVDD")

# cascode gates
devices += [
    nmos("MNBC", "cascode_n", "cascode_n", "AVSS", "AVSS", "0.5u", "10u", why="W/L 0.5/10: cascode_n near 1.35 V"),
    nmos("MNSC", "cascode_p", "quiet_n", "cascode_sink_foot", "AVSS", "100u", "10u", ng=10, why="as MNBL: IB/4 out of MPBC"),
    pmos("MPBC", "cascode_p", "cascode_p", "AVDD", "AVDD", "0.5u", "10u", why="W/L 0.5/10: cascode_p 2.0 V under AVDD"),
]
devices += resistor("SC", "cascode_sink_foot", "AVSS", 1, "1u", "462u", "as MNBL")

# fold gate
# A replica of the mirror diode, 50 mV higher, under a replica of MNCG puts m 60 mV above p.
# Then at a low VA the loop pair loses its m side first, which pulls X up, and the
# Y1 loop cannot latch low.
devices += [
    nmos("MNCD", "fold_gate", "fold_gate", "fold_replica", "AVSS", "20u", "2u", ng=2, why="MNCG at its density"),
    nmos("MNRP", "fold_replica", "fold_replica", "fold_replica_foot", "AVSS", "20u", "10u", ng=2, why="MNLP at its density"),
]
devices += resistor("FR", "fold_replica_foot", "AVSS", 2, "1u", "539u", "280k: 0.35 V")

# input pairs
# Bulks go to the tail, the common source, and each pair has its own N-well.
for tail, left, right in (("tail_signal", "Y2", "Y3"), ("tail_loop", "X", "Y1")):
    for gate, drain in ((left, "p"), (right, "m")):
        devices.append(pmos(f"MP{gate}", drain, gate, tail, tail, "4000u", "10u", ng=400,
                            why="W/L 4000/10, 40000 um2: flicker"))
devices += [
    well_junction("DWS", "tail_signal", "316u", "316u", why="signal pair well: 800 fingers of 10/10, 2 um margin"),
    well_junction("DWL", "tail_loop", "316u", "316u", why="loop pair well: 800 fingers of 10/10, 2 um margin"),
]

# mirror load and fold
# MNCG folds the difference of the pair currents up into gate_p, so m stays put and
# n, the driver gate, can sit as low as the drivers need.
devices += [
    nmos("MNLP", "p", "p", "mirror_p", "AVSS", "400u", "10u", ng=40, why="W/L 400/10: flicker"),
    nmos("MNLN", "m", "p", "mirror_n", "AVSS", "400u", "10u", ng=40, why="W/L 400/10: flicker"),
    nmos("MNCG", "gate_p", "fold_gate", "m", "AVSS", "40u", "2u", ng=4, why="W/L 40/2: folds m into gate_p"),
]
devices += resistor("LP", "mirror_p", "AVSS", 1, "8u", "370u", "12k: 0.3 V, mirror flicker down")
devices += resistor("LN", "mirror_n", "AVSS", 1, "8u", "370u", "12k: 0.3 V, mirror flicker down")

# floating class AB pair between the output gates
devices += [
    pmos("MPF", "n", "float_p", "gate_p", "AVDD", "8u", "2u", why="W/L 8/2: floating PMOS"),
    nmos("MNF", "gate_p", "float_n", "n", "AVSS", "4u", "2u", why="W/L 4/2: floating NMOS"),
]

# X and Z branches, identical
for out in ("X", "Z"):
    name = out.lower()
    source, top, bottom, foot = f"{name}_source", f"{name}_top", f"{name}_bottom", f"{name}_foot"
    devices += [
        pmos(f"MPO{out}", top, "gate_p", source, "AVDD", "200u", "10u", ng=20,
             why="W/L 200/10, 2000 um2: flicker against gate load"),
        pmos(f"MPC{out}", out, "cascode_p", top, "AVDD", "100u", "1u", ng=4, why="cascode: alpha = 1"),
        nmos(f"MNC{out}", out, "cascode_n", bottom, "AVSS", "80u", "1u", ng=8, why="cascode: alpha = 1"),
        nmos(f"MNO{out}", bottom, "n", foot, "AVSS", "200u", "10u", ng=20,
             why="W/L 200/10, 2000 um2: flicker against gate load"),
    ]
    devices += resistor(f"S{out}", "AVDD", source, 1, "8u", "124u", "4k: 0.22 V at 55 uA", body="AVDD")
    devices += resistor(f"N{out}", foot, "AVSS", 1, "8u", "93u", "3k: 0.17 V at 55 uA")

# Z load
# Without it the 10 mV step overshoots by 24 % at slow_cold and rings for 5 us, because
# X and Z are coupled through the 80 pF pair gates on tail_loop.
devices.append(cmim("CZ", "Z", "AVSS", "72u", "72u", why="7.8 pF: damps the Y1 loop"))

# wire loads
for net, farad in (("n", "10f"), ("p", "10f"), ("m", "10f"), ("gate_p", "10f"), ("X", "20f"),
                   ("Z", "20f"), ("tail_signal", "5f"), ("tail_loop", "5f")):
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "ddcc_amp", pins, devices)
