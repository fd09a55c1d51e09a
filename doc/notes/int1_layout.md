# int1 layout notes

## Floorplan
int1 is drawn by one Magic script, layout/int1.tcl, with layout/passives.tcl for R1, R2 and C1.
The devices come from the kit's Magic generators. The cell is a stack of bands, each a tie strip,
a row of devices and a routing channel above it, from AVSS at the bottom to AVDD at the top:

| band | contents |
|---|---|
| c1 | C1, 8 x 5 units of 72 um with a ring of 10 um dummy MIMs, top plates joined on TopMetal2 |
| res_sub | the DDCC's substrate strings (RBN, RSP, RSC, RNX, RNZ, RMP, RMN, RCB), with CMP, CMN, CF and the CO halves drawn over them |
| bias_n | the NMOS stack, the quiet references and the cascode diodes |
| bias_p | the PMOS references, MPF, and MPOX/MPOZ and MPCX/MPCZ as A B B A |
| mirror | MNLP/MNLN, MNLCP/MNLCN, MNOX/MNOZ and MNCX/MNCZ, each pair A B B A |
| r1r2 | R1 and R2 interdigitated unit by unit (22 units with an end dummy each side) in a ptap ring |
| pairs | both input pairs, each in its own well, with the degeneration strings and CSY capacitors, in a ptap guard ring |
| sources | the PMOS sources on IB, the two tails interleaved five units each side of MPB |
| res_well | the PMOS source strings (RBP, RQB, RQF, ROX, ROZ) in an AVDD well |

The pairs sit between the mirror and the tails, and R1 and R2 just below them, so that the nets
of the X loop (x, n, p and the tails) stay short.

Every terminal rises straight into its band's channel: each S/D column of a device stays on
Metal1 over the channel and rises from a via at its top end as a Metal2 stub, the gates of a device
are joined by a Metal1 bar over their heads, and the capacitors bring both plates down to Metal4. A
channel has one Metal3 track a net, and a net that leaves its channel gets a Metal4 lane on the left
side. Each port is labelled at the lower end of its lane, which runs no further than its net. AVDD and AVSS run on 2 um tracks and 6 um lanes, far wider than the 0.1 mA that int1 draws
needs, so that the tail mirrors see no supply drop between their sources.

## Matching
Each input pair has four groups of ten fingers a device, cross-coupled over two rows (A B B A
over B A A B) with a two-finger dummy at each row end, tied to the tail. The signal pair (Y2
against Y3) and the loop pair (X against Y1) are drawn by the same code side by side, so they
match each other as well as within themselves. The NMOS mirror, its cascodes, and the X and Z
branches (MNO, MNC, MPO, MPC) are split in halves and placed A B B A, device to device. The two
50-finger tails are interleaved in units of five with the reference diode MPB in the middle.

## Pair wells
Each pair well is tied to its tail, and Magic's IHP extraction leaves out a well's junction to
the substrate. The tails are therefore pins of int1, and integrator1 hangs a cparasitic on each,
the ddnwpsub capacitance of the drawn well at the 2 V it idles at (90.4 x 51.8 um, 248 fF). The
layout script writes each drawn well to build/layout/int1_wells.txt, and tests/test_wells.py
holds the two values in spice/integrator1.sp to it.

## Failures met
- The generator puts a PMOS's box corner 0.62 um outside its active area (the well), but an
  NMOS's at the active's left edge and 0.18 um below it. With one margin for both, every NMOS
  S/D stub was 0.27 um off its column and the kit's deck gave 394 M2.b items. The script now
  takes the margin by device type.
- The pair wells' tie pins were added after their channel had been drawn, so the wells floated.
  LVS showed it as the tail ports lacking two PMOS bodies. The ties are now drawn before the
  channel.
- A Magic error left the previous GDS in place and make went on. The build now deletes the GDS
  first and fails when none is written.
- With tracks and lanes at 0.8 um pitch, the extracted x, n, p and tail nets carried 450 to 580 fF
  each, much of it to one another, and no_clip at fast_hot read 65.2 mV (int1's X, 8 ns after a
  DAC edge at +20 mV) against 40.7 mV on the schematic. Tracks went to 1.5 um pitch and lanes to
  2.5 um, and int1's figure in a channel run at +20 mV and fast_hot fell to 43.9 mV. The same run
  with one group of nets' wiring taken out of that extracted netlist read 26.0 mV without x and Z,
  32.7 mV without the tails and 36.0 mV without n, p and gate_p. The bands were then reordered as
  above, which took x from 322 to 262 fF and int1's figure in that run to 32.4 mV. In CI the row
  reads 40.2 mV, which is int2's.
- Magic writes rppd without EXTBlock (111/0), and LVS then sees no resistor. layout/extblock.py
  adds it round every rppd body, as Magic's own output rule would.
- CO was one 85 um MIM, over the 5625 um2 that the kit allows a device (MIM.g). It is now two
  60 um halves in the schematic and the layout.

## Open: MIM area of the chip
The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR). int1 holds 256,456 um2: C1's
40 units are 207,360 um2, its dummy ring 19,120 um2 and the DDCC's capacitors 29,976 um2. C1 alone
is over the figure. C1 can only shrink with R1 and R2 rising in proportion, since tau1 = R1 C1 is
the loop's coefficient, and int1's output devices are referred to the bridge through R1.

| attempt | what changed | MIM of the cell (um2) | noise at tt (uV) | other rows |
|---|---|---|---|---|
| built | C1 40 x 72 um (312 pF), R1 = R2 = 25 kOhm | 256,456 | 2.24 | met |
| 1 | C1 40 x 60 um (218 pF), R1 = R2 = 10 x 3.59 kOhm, tau1 kept | about 190,000 | 2.72 (output devices 2.13) | not run |
| 2 | C1 40 x 63 um (240 pF), R1 = R2 = 10 x 3.26 kOhm, CMP, CMN and CO taken out | about 170,000 with 4 um dummies (estimated, not drawn) | 2.57 (output devices 1.93) | not run |
| 3 | as 2, output idle 4 IB in place of 16/3 IB (MPSN 3 fingers) | the same | 2.40 (output devices 1.71) | startup 79.1 us at tt, against 50 |

Each attempt changed the schematic in a scratch copy and ran the benches on it at tt outside CI
(attempt 3 also the integrators and dac_edge benches, which held int1's gain at 59.6 dB and read
-13.7 uV). None was kept. Only attempt 3 fits the MIM budget and the noise row together, and it
loses start-up. Its cause was not traced; 78 us is what the bench read with the first cell, whose X
did not settle after each DAC edge before CO and CF were raised. A cell that meets all three needs
an output stage with less flicker at Z, so that R1 can rise, which is a redesign of ddcc_int1
beyond this layout. The item stays in signoff/pending.
