#!/usr/bin/env python3
"""StrongARM comparator with SR latch, hv DAC drivers and a DVDD output stage."""
from pathlib import Path

from schematic import Sheet, nmos, pmos, well_junction, wire_load

TOP, BOTTOM = 0, 620


def inverter(name, out, inp, wn, wp, ln="0.45u", lp="0.45u", why=""):
    return [nmos(f"MN{name}", out, inp, "AVSS", "AVSS", wn, ln, why=why),
            pmos(f"MP{name}", out, inp, "AVDD", "AVDD", wp, lp, why=why)]


def nand(name, out, a, b, why):
    middle = f"{name.lower()}_mid"
    return [nmos(f"MN{name}A", middle, a, "AVSS", "AVSS", "0.3u", "0.45u", why=why),
            nmos(f"MN{name}B", out, b, middle, "AVSS", "0.3u", "0.45u", why=why),
            pmos(f"MP{name}A", out, a, "AVDD", "AVDD", "0.3u", "0.45u", why=why),
            pmos(f"MP{name}B", out, b, "AVDD", "AVDD", "0.3u", "0.45u", why=why)]


def draw_inverter(devices, x, output_label=True):
    """PMOS over NMOS, gates and drains joined; the input and output sit at mid height."""
    low, high = devices
    n = sheet.add(low, x, 490)
    p = sheet.add(high, x, 130, note=False)
    sheet.wire(f"{p}.D", f"{n}.D")
    sheet.wire(f"{p}.G", f"{n}.G")
    sheet.wire(f"{p}.S", (x + 20, TOP))
    sheet.wire(f"{n}.S", (x + 20, BOTTOM))
    sheet.bulks([p], TOP)
    sheet.bulks([n], BOTTOM)
    if output_label:
        sheet.wire((x + 20, 310), (x + 80, 310))
        sheet.label((x + 80, 310), sheet.net(f"{n}.D"))


def draw_nand(devices, x, a, b):
    """Parallel PMOS over the series NMOS stack, inputs by label, output on a stub."""
    low_a, low_b, high_a, high_b = devices
    pa = sheet.add(high_a, x, 130, note=False)
    pb = sheet.add(high_b, x + 160, 130, note=False)
    nb = sheet.add(low_b, x, 370, note=False)
    na = sheet.add(low_a, x, 490, note=(30, 40))
    sheet.wire(f"{pa}.D", f"{nb}.D")
    sheet.wire(f"{pb}.D", (x + 180, 200), (x + 20, 200))
    sheet.wire((x + 180, 200), (x + 260, 200))
    sheet.label((x + 260, 200), sheet.net(f"{nb}.D"))
    sheet.wire(f"{nb}.S", f"{na}.D")
    sheet.label((x + 20, 430), sheet.net(f"{na}.D"))
    for device in (pa, pb):
        sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), TOP))
        sheet.bulks([device], TOP)
    sheet.wire(f"{na}.S", (x + 20, BOTTOM))
    sheet.bulks([nb, na], BOTTOM)
    for device, net in ((pa, a), (na, a), (pb, b), (nb, b)):
        sheet.label(f"{device}.G", net, right=False)


sheet = Sheet(["INP", "INN", "CLK", "D", "DB", "DOUT", "AVDD", "AVSS", "DVDD"])
sheet.pin("AVDD", "inout", (60, TOP), left=True)
sheet.pin("AVSS", "inout", (60, BOTTOM), left=True)
sheet.pin("CLK", "in", (60, 310))
sheet.pin("INP", "in", (60, 380))
sheet.pin("INN", "in", (60, 420))
sheet.wire((60, TOP), (2930, TOP))
sheet.wire((60, BOTTOM), (2930, BOTTOM))

# clock inverter
# The PMOS StrongARM evaluates while its tail gate is low, so the tail and the resets run from clkb.
draw_inverter(inverter("CLK", "clkb", "CLK", "0.3u", "0.3u", why="minimum size, drives tail and resets"), 200)
sheet.wire((60, 310), (180, 310))

# StrongARM
sheet.add(pmos("MTAIL", "tail", "clkb", "AVDD", "AVDD", "1u", "0.45u", why="W/L 1/0.45: low current, D 3 ns after CLK"),
          700, 100, note=(40, -40))
sheet.add(pmos("MINP", "p1", "INP", "tail", "tail", "2u", "0.5u",
               why="W/L 2/0.5: PMOS pair, inputs near VCM, small kickback"), 540, 240, note=(-200, 40))
sheet.add(pmos("MINN", "p2", "INN", "tail", "tail", "2u", "0.5u",
               why="W/L 2/0.5: PMOS pair, inputs near VCM, small kickback"), 900, 240, flip=1, note=False)
sheet.add(well_junction("DWTAIL", "tail", "10u", "6u",
                        why="pair well on the tail: both devices and the tap, 6 x 2 um, 2 um margin"), 1150, 230)
sheet.wire("MTAIL.S", (720, TOP))
sheet.bulks(["MTAIL"], TOP)
sheet.wire("MTAIL.D", (720, 170))
sheet.wire((560, 170), (1150, 170), "DWTAIL.c0")
sheet.label((720, 150), "tail")
for device in ("MINP", "MINN"):
    sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), 170))
    sheet.wire(f"{device}.B", f"{device}.S")
sheet.label("DWTAIL.c1", "AVSS")

sheet.add(pmos("MLATP1", "outn", "outp", "p1", "AVDD", "1u", "0.45u", why="cross-coupled PMOS"), 540, 360, note=(-200, -10))
sheet.add(pmos("MLATP2", "outp", "outn", "p2", "AVDD", "1u", "0.45u", why="cross-coupled PMOS"), 900, 360, flip=1, note=False)
sheet.add(nmos("MLATN1", "outn", "outp", "AVSS", "AVSS", "0.5u", "0.45u", why="cross-coupled NMOS"), 540, 480, note=(-200, 40))
sheet.add(nmos("MLATN2", "outp", "outn", "AVSS", "AVSS", "0.5u", "0.45u", why="cross-coupled NMOS"), 900, 480, flip=1, note=False)
sheet.wire("MINP.D", "MLATP1.S")
sheet.wire("MINN.D", "MLATP2.S")
sheet.wire("MLATP1.D", "MLATN1.D")
sheet.wire("MLATP2.D", "MLATN2.D")
sheet.wire("MLATP1.G", "MLATN1.G")
sheet.wire("MLATP2.G", "MLATN2.G")
sheet.wire((560, 420), (920, 420))
sheet.wire((880, 440), (520, 440))
sheet.label((560, 300), "p1", right=True)
sheet.label((880, 300), "p2", right=False)
sheet.label((560, 410), "outn", right=False)
sheet.label((880, 410), "outp")
for device in ("MLATP1", "MLATP2"):
    sheet.bulks([device], TOP)
for device in ("MLATN1", "MLATN2"):
    sheet.bulks([device], BOTTOM)
    sheet.wire(f"{device}.S", (sheet.x(f"{device}.S"), BOTTOM))

reset_why = "L 2: soft reset while CLK low"
sheet.add(nmos("MRST1", "p1", "clkb", "AVSS", "AVSS", "0.3u", "2u", why=reset_why), 400, 330, note=(-160, -60))
sheet.add(nmos("MRST3", "outn", "clkb", "AVSS", "AVSS", "0.3u", "2u", why=reset_why), 400, 450, note=False)
sheet.add(nmos("MRST2", "p2", "clkb", "AVSS", "AVSS", "0.3u", "2u", why=reset_why), 1060, 330, flip=1, note=False)
sheet.add(nmos("MRST4", "outp", "clkb", "AVSS", "AVSS", "0.3u", "2u", why=reset_why), 1060, 470, flip=1, note=False)
sheet.wire("MRST1.D", (560, 300))
sheet.wire("MRST3.D", (560, 420))
sheet.wire("MRST2.D", (880, 300))
sheet.wire("MRST4.D", (880, 440))
for left, right in (("MRST1", "MRST3"), ("MRST2", "MRST4")):
    sheet.bulks([left, right], BOTTOM)
    for device in (left, right):
        sheet.wire(f"{device}.S", sheet.at(f"{device}.B", 10 if left == "MRST1" else -10, 30))
for device in ("MTAIL", "MRST1", "MRST3", "MRST2", "MRST4"):
    sheet.label(f"{device}.G", "clkb", right=device in ("MRST2", "MRST4"))
sheet.label("MINP.G", "INP", right=False)
sheet.label("MINN.G", "INN")

# output buffers
# The losing StrongARM output rises part way before it falls back, so these inverters switch
# high. They also give the latch-state-independent load that keeps the StrongARM free of memory.
draw_inverter(inverter("BUFP", "setb", "outp", "0.3u", "1.2u", ln="1u",
                       why="N 0.3/1, P 1.2/0.45: switches above the losing output"), 1400)
draw_inverter(inverter("BUFN", "resetb", "outn", "0.3u", "1.2u", ln="1u",
                       why="N 0.3/1, P 1.2/0.45: switches above the losing output"), 1650)
sheet.label((1380, 310), "outp", right=False)
sheet.label((1630, 310), "outn", right=False)

# SR latch
# Both buffer outputs rest high during reset, which is the NAND latch's hold state.
draw_nand(nand("SET", "q", "setb", "qb", "NAND of setb: sets q"), 1900, "setb", "qb")
draw_nand(nand("RESET", "qb", "resetb", "q", "NAND of resetb: resets q"), 2250, "resetb", "q")

# DAC drivers
# DB rises slowly on purpose. On a falling Y2 edge the REFP gate's PMOS then holds Y2 at REFP
# about 1.2 ns longer, which lowers int1's rise-to-fall residue of edge charge by as much at every
# corner. The residue's product with the transition density is then nearly linear in the input
# (dac_edge row), and the model's SNDR gains about 3 dB.
draw_inverter(inverter("D", "D", "qb", "0.3u", "0.9u", why="DAC gates, full AVDD swing"), 2600)
draw_inverter(inverter("DB", "DB", "q", "0.3u", "0.3u", lp="0.9u",
                       why="P 0.3/0.9: slow rise delays the falling Y2 edge"), 2850)
sheet.label((2580, 310), "qb", right=False)
sheet.label((2830, 310), "q", right=False)

# DVDD output
# An hv inverter on DVDD shifts the level down with no thin-oxide gate in the cell. Its PMOS
# well sits on DVDD, since an AVDD well would keep it off at 1.08 V.
sheet.add(nmos("MOUTN", "DOUT", "qb", "AVSS", "AVSS", "0.3u", "0.45u", why="hv gate at AVDD level"), 3100, 490)
sheet.add(pmos("MOUTP", "DOUT", "qb", "DVDD", "DVDD", "1u", "0.45u", why="hv gate at AVDD level, well on DVDD"),
          3100, 130, note=(30, -60))
sheet.wire("MOUTP.D", "MOUTN.D")
sheet.wire("MOUTP.G", "MOUTN.G")
sheet.wire("MOUTP.B", "MOUTP.S", (3120, 60), (3300, 60))
sheet.wire("MOUTN.S", (3120, BOTTOM))
sheet.wire((2930, BOTTOM), (3120, BOTTOM))
sheet.bulks(["MOUTN"], BOTTOM)
sheet.label((3080, 310), "qb", right=False)
sheet.pin("DVDD", "inout", (3300, 60))
sheet.wire((3120, 310), (3300, 310))
for index, net in enumerate(["DOUT", "D", "DB"]):
    sheet.pin(net, "out", (3300, 310 + index * 60))

# wire loads
loads = [("clkb", "5f"), ("tail", "3f"), ("p1", "5f"), ("p2", "5f"), ("outp", "5f"),
         ("outn", "5f"), ("setb", "5f"), ("resetb", "5f"), ("q", "5f"), ("qb", "5f"),
         ("D", "10f"), ("DB", "10f"), ("DOUT", "5f")]
sheet.loads([wire_load(f"CW_{net}", net, farad) for net, farad in loads], 300, 780, spacing=200)

sheet.write(Path(__file__).with_suffix(".sch"), "comparator")
