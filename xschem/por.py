#!/usr/bin/env python3
"""Power-on and recovery hold of the integrators: VCM and Z window detectors, RC delay and Z-to-VCM switches."""
from pathlib import Path

from schematic import chain, cmim, nmos, pmos, wire_load, write

pins = [("VCM", "in"), ("Z1", "inout"), ("Z2", "inout"), ("AVDD", "inout"), ("AVSS", "inout")]

# delay resistor unit, about 125 kOhm (260 Ohm/sq, w 0.5 um)
DELAY_UNITS = 12
UNIT_W, UNIT_L = "0.5u", "240u"

devices = []

# VCM detector
# The load is switched off by rstb once the hold is released, so the detector draws nothing
# while the channel converts and sense stays low through MNV alone.
devices += [
    nmos("MNV", "sense", "VCM", "AVSS", "AVSS", "2u", "1u", why="W/L 2/1: trips near Vth, VCM valid"),
    pmos("MPL", "sense", "rstb", "AVDD", "AVDD", "0.5u", "20u", why="W/L 0.5/20: weak load, off after release"),
]

# delay
# Timer is held at AVSS while VCM is low, then charges through 1.5 MOhm into 10 pF.
devices.append(nmos("MNR", "timer", "sense", "AVSS", "AVSS", "1u", "1u", why="holds timer low while VCM is low"))
devices += chain("T", "AVDD", "timer", DELAY_UNITS, UNIT_W, UNIT_L, why="125k unit: RC near 15 us", net="delay")
devices += [cmim(f"CT{k}", "timer", "AVSS", "58u", "58u", why="5 pF") for k in range(2)]

# hold logic
# The first inverter switches high, near 0.6 AVDD, so the hold outlasts the amplifier's own
# start at every corner. Its NMOS is long, which also keeps the crowbar current small.
devices += [
    nmos("MNI1", "hold_n", "timer", "AVSS", "AVSS", "0.5u", "8u", why="W/L 0.5/8: weak, threshold near 0.6 AVDD"),
    pmos("MPI1", "hold_n", "timer", "AVDD", "AVDD", "2u", "1u", why="W/L 2/1: strong against MNI1, sets the high threshold"),
    nmos("MNI2", "rstb", "hold_n", "AVSS", "AVSS", "0.5u", "0.45u", why="minimum: drives two gates and MPL"),
    pmos("MPI2", "rstb", "hold_n", "AVDD", "AVDD", "1u", "0.45u", why="twice MNI2 for a centred threshold"),
    nmos("MNI3", "rst", "rstb", "AVSS", "AVSS", "0.5u", "0.45u", why="minimum: the holds open within ns, no timing here"),
    pmos("MPI3", "rst", "rstb", "AVDD", "AVDD", "1u", "0.45u", why="twice MNI3, drives the MNH gates"),
]

# out-of-window detectors
# A Z far outside its swing (an integrator at a rail after an overload or a brown-out) discharges
# the timer as a low VCM does, so the hold is re-armed and the loop restarts from VCM. The
# detectors see Z on gates only, and their mirrors draw current only while a Z is outside.
devices += [
    nmos("MNU1", "above", "Z1", "VCM", "AVSS", "4u", "1u", why="W/L 4/1: trips near VCM + 1 V"),
    nmos("MNU2", "above", "Z2", "VCM", "AVSS", "4u", "1u", why="as MNU1, on int2"),
    pmos("MPUD", "above", "above", "AVDD", "AVDD", "1u", "1u", why="mirror diode"),
    pmos("MPUO", "alarm", "above", "AVDD", "AVDD", "1u", "1u", why="mirror output into alarm"),
    pmos("MPD1", "below", "Z1", "VCM", "VCM", "10u", "1u", why="W/L 10/1: trips near VCM - 0.65 V"),
    pmos("MPD2", "below", "Z2", "VCM", "VCM", "10u", "1u", why="as MPD1, on int2"),
    nmos("MNDD", "below", "below", "AVSS", "AVSS", "1u", "1u", why="mirror diode"),
    nmos("MNDO", "alarm_n", "below", "AVSS", "AVSS", "1u", "1u", why="mirror output into alarm_n"),
    pmos("MPAL", "alarm_n", "AVSS", "AVDD", "AVDD", "0.5u", "40u", why="W/L 0.5/40: weak load, the trip current"),
    pmos("MPAO", "alarm", "alarm_n", "AVDD", "AVDD", "1u", "0.45u", why="turns alarm_n into alarm"),
    nmos("MNAL", "alarm", "AVDD", "AVSS", "AVSS", "0.5u", "40u", why="W/L 0.5/40: weak load, the trip current"),
    nmos("MNTA", "timer", "alarm", "AVSS", "AVSS", "4u", "0.45u", why="W/L 4/0.45: empties the timer in ns"),
]

# Z holds
# Their gates sit at AVSS in operation, at least VCM - 0.75 V below either terminal.
devices += [
    nmos("MNH1", "Z1", "rst", "VCM", "AVSS", "4u", "0.45u", why="W/L 4/0.45: holds int1 Z against its drive"),
    nmos("MNH2", "Z2", "rst", "VCM", "AVSS", "1u", "0.45u", why="W/L 1/0.45: int2 Z"),
]

# wire loads
for net, farad in [("sense", "5f"), ("timer", "5f"), ("above", "3f"), ("below", "3f"), ("alarm", "5f"),
                   ("alarm_n", "5f"), ("hold_n", "3f"), ("rstb", "3f"), ("rst", "10f"),
                   ("Z1", "10f"), ("Z2", "10f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "por", pins, devices)
