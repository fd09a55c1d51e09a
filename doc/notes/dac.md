# DAC

## Unequal edges at Y2A

With the REFN gate's NMOS at 2 um, the falling edge of Y2A settled more slowly than the rising one
(1% in 3.0 ns against 2.5 ns from the CLK edge, equivalent delay 1.87 ns against 1.72 ns). The REFP
gate has both devices on, but at REFN the PMOS is off and the NMOS alone carries the edge. We widened
that NMOS to 3 um. Both edges now settle to 1% in 2.5 ns, and the equivalent delays differ by
0.03 ns.

## Ladder unit length

A 0.5 um by 49 um rppd unit gave 24.5 kOhm in the ladder, not the 25 kOhm of the symbol's formula,
and the ladder drew 3.57 uA. At 50 um it draws 3.50 uA at typical.

## The dac_edge bench

The bench drives int1 as the channel does, but with its Z held at VCM by a 0 V source whose current
is int1's Z current. The real amplifier, comparator (StrongARM, latch and hv drivers) and DAC are in
place, int1's Z carries int2's input, and a square wave at the comparator flips D on every rising
CLK edge. Each clock period k gives the equivalent delay of its edge, (I_after T - Q_k) /
(I_after - I_before), from the Z charge Q_k over the period and the settled currents at the end of
the previous period and of this one. The residue r is the mean delay of rising Y2 edges (REFP)
minus that of falling ones, and e(v) = 35 mV r rho / T with the ideal loop's transition density rho
(0.735 at 0 mV, 0.43 at ±20 mV). The row holds the second difference e(+20) + e(-20) - 2 e(0)
within 8 uV. A constant residue counts too, because rho changes with the input: 1 ns common to all
three inputs gives -21.9 uV.

The bench runs 4 settling and 8 measured periods at each input. The single edges of one run agree
within 0.03 ns.

## Unshaped edges

The first-cut DAC switched REFP and REFN straight onto Y2A. Its rise-to-fall residue reproduces
the figures that the first stage's design review quoted:

| corner | r at -20, 0, +20 mV (ns) | e (uV) | curvature_uv | CPU (s) |
|---|---|---|---|---|
| tt | 1.99, 1.00, 0.27 | 30.6, 26.3, 4.1 | -17.8 | 57 |
| slow_cold | 2.08, 1.12, 0.40 | 32.0, 29.5, 6.1 | -20.9 | 97 |
| fast_hot | 2.00, 0.91, 0.12 | 30.7, 24.1, 1.8 | -15.7 | 50 |

The 0.7 V step on Y2 moves int1's X by the same amount within a few ns, which its class AB stage
follows in 17 to 20 ns with a slew that differs between the two directions and with VA.

## Shaped edges

The gates now switch onto an inner node, and 4 units of 10 kOhm rppd into 1 pF of cap_cmim give Y2A
a first-order edge of 40 ns, which the X loop follows without slewing. SHAPING_NS in the DAC's
generator is the one knob, and the capacitor is sized from it. Because the gates' on-resistance
adds to the shaping resistor, the gates were widened to about 150 Ohm. The REFP gate is a fifth
wider than the REFN NMOS, since its NMOS has less overdrive at 1.45 V, so the two differ by -10,
+50 and -33 Ohm at tt, slow_cold and fast_hot, which is at most 0.05 ns at 1 pF. A longer
resistor at the same time constant lowers this further.

With int1 as in the first stage (no well junctions on its tails):

| corner | shaping | r at -20, 0, +20 mV (ns) | e (uV) | curvature_uv | CPU (s) |
|---|---|---|---|---|---|
| tt | 10 ns (20 kOhm) | 0.83, 0.50, 0.33 | 12.8, 13.3, 5.2 | -8.5 | 57 |
| tt | 20 ns (20 kOhm) | 0.62, 0.39, 0.30 | 9.5, 10.3, 4.6 | -6.5 | 69 |
| tt | 40 ns (20 kOhm, 2 pF) | 0.45, 0.28, 0.24 | 6.9, 7.4, 3.7 | -4.3 | 61 |
| tt | 40 ns (40 kOhm, 1 pF, installed) | 0.45, 0.28, 0.25 | 6.9, 7.5, 3.8 | -4.3 | 56 |
| slow_cold | 40 ns, installed | 0.46, 0.35, 0.32 | 7.0, 9.2, 4.9 | -6.4 | 82 |
| fast_hot | 40 ns, installed | 0.59, 0.30, 0.20 | 9.1, 7.9, 3.0 | -3.7 | 67 |

The curvature falls roughly with the square root of the time constant. The mean residue, not its
change with VA, sets most of what is left. A redesigned int1 with R1 = 25 kOhm steps 4 times the
current per edge, so its X stage needs about 4 times the time constant for the same slew margin,
or the same time constant with 4 times the stage's current. The time constant itself costs loop
delay (40 ns is 4 % of a period), and x_track_mv compares X with Y2A as it arrives, so a slow edge
does not read as a tracking error.

## Well junctions on int1's tails

With the junctions of the pair wells in place (0.31 to 0.34 pF on each tail, see the notes on
ddcc_int), the current int1 reads a residue of 22 to 26 ns at tt with the unshaped DAC, and
curvature_uv = -377. Rising Y2 edges now have an equivalent delay of 25 to 39 ns and falling ones
-1.6 to 14 ns. The signal pair's common mode steps by 0.35 V with Y2, and the loop pair's with X,
so each tail well needs 0.11 pC per edge, while its tail source gives 2 uA. That slews for about
50 ns in the direction in which the pair currents must fall. Shaping helps only in proportion:

| shaping at tt | r at -20, 0, +20 mV (ns) | curvature_uv |
|---|---|---|
| none (first-cut DAC) | 25.6, 22.3, 26.1 | -377 |
| 20 ns | 16.3, 14.6, 17.2 | -251 |
| 40 ns | 13.6, 12.2, 13.9 | -218 |
| 80 ns | 10.4, 9.3, 10.4 | -171 |

The installed 40 ns reads -216 uV at tt, -159 uV at slow_cold and -243 uV at fast_hot (60, 84 and
54 s of CPU). It also moves the slewing later in the period: in the recovery bench at tt and 0 mV,
int1 with its junctions tracked within 50 mV past the first tenth of each period with the unshaped
DAC, and reads 90 mV with the 40 ns edge. The lever is in int1's cell: a tail current that charges its own wells faster than the
shaped common mode moves (2 uA into 0.3 pF is 6.7 mV/ns against 0.35 V over a 40 ns edge), or
smaller wells. The dac_edge row stays missed until that int1 is in place.

## Shaping removed
With int1's own cell, Y2A carries a 400 um2 pair device, and the shaping resistor charged that as
well as its own capacitor, so the 40 ns edge took about 100 ns and int1's X trailed it by 100 to
136 mV at a tenth of a period (startup bench, tt, 78 us against 50 us). The X stage of the new
cell follows the unshaped 0.7 V step within 50 mV by 98 ns at every corner, and shaped edges of
2.5 to 10 kOhm into 0.5 to 1 pF left the residue as it was (dac_edge, tt, schematic, with int1's
Y2 to tail capacitor still in place, 44 to 45 uV against 43 uV unshaped). The DAC therefore
switches REFP and REFN straight onto Y2A again, with the first-cut gates. The residue and the dac_edge row are covered in the notes on ddcc_int1.
