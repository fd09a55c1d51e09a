#!/usr/bin/env python3
"""1-bit transmission-gate DAC for both integrators, with the int2 level ladder."""
import math
from pathlib import Path

from schematic import chain, cmim, nmos, pmos, rppd, wire_load, write

pins = [("D", "in"), ("DB", "in"), ("REFP", "in"), ("REFN", "in"), ("Y2A", "out"),
        ("Y2B", "out"), ("AVDD", "inout"), ("AVSS", "inout")]

devices = []

# ladder from REFN up
nodes = ["REFN"] + [f"ladder{k}" for k in range(1, 8)] + ["REFP"]
for k in range(8):
    devices.append(rppd(f"RL{k + 1}", nodes[k + 1], nodes[k], "0.5u", "50u",
                        why="25 kOhm unit, 3.5 uA through the ladder"))
TAP_LOW, TAP_HIGH = "ladder3", "ladder5"


def gate(name, a, b, on, off, wn, wp, why):
    return [nmos(f"MN{name}", a, on, b, "AVSS", wn, "0.45u", why=why),
            pmos(f"MP{name}", a, off, b, "AVDD", wp, "0.45u", why=why)]


# int1 edge shaping
# The gates switch onto y2a_switched, and SHAPING_UNITS of rppd into the shaping capacitor make
# Y2A a first-order edge that int1's X loop can follow without slewing. SHAPING_NS is the knob.
SHAPING_NS = 40
SHAPING_UNITS = 4
UNIT_OHM = 10e3
CMIM_F_PER_UM2 = 1.5e-15
shaping_side = math.sqrt(SHAPING_NS * 1e-9 / (SHAPING_UNITS * UNIT_OHM) / CMIM_F_PER_UM2)
devices += chain("S", "y2a_switched", "Y2A", SHAPING_UNITS, "2u", "77.1u",
                 why="10 kOhm unit, as int1's R1 unit")
devices.append(cmim("CS", "Y2A", "AVSS", f"{shaping_side:.1f}u", f"{shaping_side:.1f}u",
                    why=f"{SHAPING_NS} ns with the shaping resistor"))

# int1 levels
# At REFN the PMOS is off (Vsg 0.75 V), so the NMOS alone carries that level. The gates are near
# 150 Ohm, and the REFP gate is a fifth wider than the REFN NMOS because its NMOS has less
# overdrive, so the two differ by at most 50 Ohm over the corners, 0.05 ns per pF of shaping.
devices += gate("REFP", "y2a_switched", "REFP", "D", "DB", "20u", "20u", "W 20: 130 to 190 Ohm, NMOS overdrive lower at REFP")
devices += gate("REFN", "y2a_switched", "REFN", "DB", "D", "12u", "4u", "NMOS 12: 140 to 160 Ohm alone at REFN")

# int2 levels
devices += gate("TAPH", "Y2B", TAP_HIGH, "D", "DB", "1u", "1u", "ladder dominates, 47 kOhm")
devices += gate("TAPL", "Y2B", TAP_LOW, "DB", "D", "1u", "1u", "ladder dominates, 47 kOhm")

# wire loads
for net, farad in [("Y2A", "20f"), ("y2a_switched", "10f"), ("Y2B", "20f"), (TAP_LOW, "5f"), (TAP_HIGH, "5f"),
                   ("REFP", "10f"), ("REFN", "10f")]:
    devices.append(wire_load(f"CW_{net}", net, farad))

write(Path(__file__).with_suffix(".sch"), "dac", pins, devices)
