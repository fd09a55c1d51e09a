#!/usr/bin/env python3
"""Power-on and recovery hold of the integrators: VCM and Z window detectors, RC delay and Z-to-VCM switches."""
from pathlib import Path

from schematic import Sheet, chain, cmim, nmos, pmos, wire_load

# delay resistor unit, about 125 kOhm (260 Ohm/sq, w 0.5 um)
DELAY_UNITS = 12
UNIT_W, UNIT_L = "0.5u", "240u"

# hold path above, window detectors below, each between its own rails
TOP, BOTTOM = 0, 700
LOW_TOP, LOW_BOTTOM = 820, 1500

sheet = Sheet(["VCM", "Z1", "Z2", "AVDD", "AVSS"])
sheet.pin("AVDD", "inout", (60, TOP), left=True)
sheet.pin("AVSS", "inout", (60, BOTTOM), left=True)
sheet.pin("VCM", "in", (60, 450))
sheet.pin("Z1", "inout", (2500, 250))
sheet.pin("Z2", "inout", (2500, 300))
sheet.wire((60, TOP), (2040, TOP))
sheet.wire((60, BOTTOM), (2240, BOTTOM))
sheet.wire((60, LOW_TOP), (1640, LOW_TOP))
sheet.wire((60, LOW_BOTTOM), (1640, LOW_BOTTOM))
sheet.label((60, LOW_TOP), "AVDD", right=False)
sheet.label((60, LOW_BOTTOM), "AVSS", right=False)


def stacked(high, low, x, high_y=150, low_y=450, rails=(TOP, BOTTOM), note=None):
    """PMOS over NMOS with their drains joined, sources and bulks on the rails."""
    p = sheet.add(high, x, high_y, note=False)
    n = sheet.add(low, x, low_y, note=note)
    sheet.wire(f"{p}.D", f"{n}.D")
    for device, rail in ((p, rails[0]), (n, rails[1])):
        sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), rail))
        sheet.bulks([device], rail)
    return p, n


def inverter(high, low, x, note=None):
    p, n = stacked(high, low, x, note=note)
    sheet.wire(f"{p}.G", f"{n}.G")
    sheet.wire((x + 20, 300), (x + 180, 300))
    sheet.label((x + 100, 300), sheet.net(f"{n}.D"))


# VCM detector
# The load is switched off by rstb once the hold is released, so the detector draws nothing
# while the channel converts and sense stays low through MNV alone.
stacked(pmos("MPL", "sense", "rstb", "AVDD", "AVDD", "0.5u", "20u", why="W/L 0.5/20: weak load, off after release"),
        nmos("MNV", "sense", "VCM", "AVSS", "AVSS", "2u", "1u", why="W/L 2/1: trips near Vth, VCM valid"), 200)
sheet.note("MPL: W/L 0.5/20, weak load, off after release", 230, 60)
sheet.wire((60, 450), "MNV.G")
sheet.label("MPL.G", right=False)

# delay
# Timer is held at AVSS while VCM is low, then charges through 1.5 MOhm into 10 pF.
sheet.add(nmos("MNR", "timer", "sense", "AVSS", "AVSS", "1u", "1u", why="holds timer low while VCM is low"), 800, 450)
sheet.column(chain("T", "AVDD", "timer", DELAY_UNITS, UNIT_W, UNIT_L, why="125k unit: RC near 15 us", net="delay"),
             450, 60, rows=4, note=(-130, 260))
for index in range(2):
    sheet.add(cmim(f"CT{index}", "timer", "AVSS", "58u", "58u", why="5 pF"), 920 + index * 120, 400)
    sheet.wire((920 + index * 120, 330), f"CT{index}.c0")
    sheet.wire(f"CT{index}.c1", (920 + index * 120, BOTTOM))
sheet.wire("RT0.P", (450, TOP))
sheet.wire("RT11.M", (770, 330), (1330, 330))
sheet.label((1280, 330), "timer")
sheet.wire("MNR.D", (820, 330))
sheet.wire("MNR.S", (820, BOTTOM))
sheet.bulks(["MNR"], BOTTOM)
sheet.wire("MNV.D", (220, 300), (740, 300), (740, 450), "MNR.G")
sheet.label((300, 300), "sense")

# hold logic
# The first inverter switches high, near 0.6 AVDD, so the hold outlasts the amplifier's own
# start at every corner. Its NMOS is long, which also keeps the crowbar current small.
inverter(pmos("MPI1", "hold_n", "timer", "AVDD", "AVDD", "2u", "1u", why="W/L 2/1: strong against MNI1, sets the high threshold"),
         nmos("MNI1", "hold_n", "timer", "AVSS", "AVSS", "0.5u", "8u", why="W/L 0.5/8: weak, threshold near 0.6 AVDD"), 1350)
inverter(pmos("MPI2", "rstb", "hold_n", "AVDD", "AVDD", "1u", "0.45u", why="twice MNI2 for a centred threshold"),
         nmos("MNI2", "rstb", "hold_n", "AVSS", "AVSS", "0.5u", "0.45u", why="minimum: drives two gates and MPL"), 1550)
inverter(pmos("MPI3", "rst", "rstb", "AVDD", "AVDD", "1u", "0.45u", why="twice MNI3, drives the MNH gates"),
         nmos("MNI3", "rst", "rstb", "AVSS", "AVSS", "0.5u", "0.45u", why="minimum: the holds open within ns, no timing here"), 1750)
sheet.note("MPI1: W/L 2/1, strong against MNI1, sets the high threshold. MPI2, MPI3: twice their NMOS",
           1380, 60, width=60)

# Z holds
# Their gates sit at AVSS in operation, at least VCM - 0.75 V below either terminal.
sheet.add(nmos("MNH1", "Z1", "rst", "VCM", "AVSS", "4u", "0.45u", why="W/L 4/0.45: holds int1 Z against its drive"), 2000, 450)
sheet.add(nmos("MNH2", "Z2", "rst", "VCM", "AVSS", "1u", "0.45u", why="W/L 1/0.45: int2 Z"), 2200, 450)
sheet.wire((1930, 300), (1930, 450), "MNH1.G")
sheet.label("MNH2.G", "rst", right=False)
sheet.wire("MNH1.D", (2020, 250), (2500, 250))
sheet.wire("MNH2.D", (2220, 300), (2500, 300))
sheet.wire("MNH1.S", (2020, 560), (2220, 560), "MNH2.S")
sheet.label((2120, 560), "VCM")
for device in ("MNH1", "MNH2"):
    sheet.bulks([device], BOTTOM)

# out-of-window detectors
# A Z far outside its swing (an integrator at a rail after an overload or a brown-out) discharges
# the timer as a low VCM does, so the hold is re-armed and the loop restarts from VCM. The
# detectors see Z on gates only, and their mirrors draw current only while a Z is outside.
sheet.add(pmos("MPUD", "above", "above", "AVDD", "AVDD", "1u", "1u", why="mirror diode"), 300, 950)
sheet.add(nmos("MNU1", "above", "Z1", "VCM", "AVSS", "4u", "1u", why="W/L 4/1: trips near VCM + 1 V"), 300, 1120)
sheet.add(nmos("MNU2", "above", "Z2", "VCM", "AVSS", "4u", "1u", why="as MNU1, on int2"), 500, 1120)
sheet.add(pmos("MPUO", "alarm", "above", "AVDD", "AVDD", "1u", "1u", why="mirror output into alarm"), 700, 950)
sheet.wire("MPUD.D", "MNU1.D")
sheet.wire("MNU2.D", (520, 1050), (320, 1050))
sheet.wire("MPUD.G", (280, 1010), (320, 1010))
sheet.wire((320, 1010), (660, 1010), (660, 950), "MPUO.G")
sheet.label((440, 1010), "above")
sheet.wire("MNU1.S", (320, 1200), (520, 1200), "MNU2.S")
sheet.label((420, 1200), "VCM")
sheet.label("MNU1.G", "Z1", right=False)
sheet.label("MNU2.G", "Z2", right=False)
sheet.label("MPUO.D", "alarm")
for device in ("MPUD", "MPUO"):
    sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), LOW_TOP))
    sheet.bulks([device], LOW_TOP)
for device in ("MNU1", "MNU2"):
    sheet.bulks([device], LOW_BOTTOM)

sheet.add(pmos("MPD1", "below", "Z1", "VCM", "VCM", "10u", "1u", why="W/L 10/1: trips near VCM - 0.65 V"), 1000, 1000)
sheet.add(pmos("MPD2", "below", "Z2", "VCM", "VCM", "10u", "1u", why="as MPD1, on int2"), 1200, 1000)
sheet.add(nmos("MNDD", "below", "below", "AVSS", "AVSS", "1u", "1u", why="mirror diode"), 1000, 1320)
sheet.add(nmos("MNDO", "alarm_n", "below", "AVSS", "AVSS", "1u", "1u", why="mirror output into alarm_n"), 1400, 1320)
for device in ("MPD1", "MPD2"):
    sheet.wire(f"{device}.B", f"{device}.S")
sheet.wire("MPD1.S", (1020, 920), (1220, 920), "MPD2.S")
sheet.label((1120, 920), "VCM")
sheet.wire("MPD2.D", (1220, 1080), (1020, 1080))
sheet.wire("MPD1.D", "MNDD.D")
sheet.wire("MNDD.G", (980, 1240), (1020, 1240))
sheet.wire((1020, 1240), (1360, 1240), (1360, 1320), "MNDO.G")
sheet.label((1180, 1240), "below")
sheet.label("MPD1.G", "Z1", right=False)
sheet.label("MPD2.G", "Z2", right=False)
for device in ("MNDD", "MNDO"):
    sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), LOW_BOTTOM))
    sheet.bulks([device], LOW_BOTTOM)

sheet.add(pmos("MPAL", "alarm_n", "AVSS", "AVDD", "AVDD", "0.5u", "40u", why="W/L 0.5/40: weak load, the trip current"), 1400, 950)
sheet.add(pmos("MPAO", "alarm", "alarm_n", "AVDD", "AVDD", "1u", "0.45u", why="turns alarm_n into alarm"), 1600, 950)
sheet.add(nmos("MNAL", "alarm", "AVDD", "AVSS", "AVSS", "0.5u", "40u", why="W/L 0.5/40: weak load, the trip current"), 1600, 1320)
sheet.wire("MPAL.D", "MNDO.D")
sheet.wire((1420, 1120), (1560, 1120), (1560, 950), "MPAO.G")
sheet.label((1420, 1120), "alarm_n", right=False)
sheet.wire("MPAO.D", "MNAL.D")
sheet.label((1620, 1120), "alarm")
sheet.label("MPAL.G", "AVSS", right=False)
sheet.label("MNAL.G", "AVDD", right=False)
for device in ("MPAL", "MPAO"):
    sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), LOW_TOP))
    sheet.bulks([device], LOW_TOP)
sheet.wire("MNAL.S", (1620, LOW_BOTTOM))
sheet.bulks(["MNAL"], LOW_BOTTOM)

sheet.add(nmos("MNTA", "timer", "alarm", "AVSS", "AVSS", "4u", "0.45u", why="W/L 4/0.45: empties the timer in ns"), 1150, 560)
sheet.wire("MNTA.D", (1170, 330))
sheet.wire("MNTA.S", (1170, BOTTOM))
sheet.bulks(["MNTA"], BOTTOM)
sheet.label("MNTA.G", "alarm", right=False)

# wire loads
loads = [("sense", "5f"), ("timer", "5f"), ("above", "3f"), ("below", "3f"), ("alarm", "5f"),
         ("alarm_n", "5f"), ("hold_n", "3f"), ("rstb", "3f"), ("rst", "10f"), ("Z1", "10f"), ("Z2", "10f")]
sheet.loads([wire_load(f"CW_{net}", net, farad) for net, farad in loads], 300, 1620, spacing=180)

sheet.write(Path(__file__).with_suffix(".sch"), "por")
