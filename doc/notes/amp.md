# ddcc_amp and amplifier design notes

## Class AB cell
The cell keeps the DDCC of the first stage (two PMOS pairs on one NMOS mirror) and replaces its
class A X and Z branches, which spent 130 of its 166 uA, with a class AB stage that idles at
IB/2 = 2.5 uA a branch. Both pairs are 4000/10 um (400 fingers of 10/10, 40000 um2 a device) on
25 uA tails, each pair in its own N-well tied to its tail, with that well's junction to the
substrate in the schematic. The mirror is 400/10 over 12 kOhm (0.3 V at 25 uA). A floating pair
(MPF, MNF) between gate_p and n sets the class AB idle from two stacks (MNB1 and MNB2, MPB1 and
MPB2) that copy half an output device and the floating device at their idle densities. In each
branch the PMOS source MPO (200/10 over 4 kOhm) and the NMOS driver MNO (200/10 over 3 kOhm) are
cascoded by MPC and MNC so that X and Z, which differ by the input only, give alpha = 1.

The mirror output m does not drive n directly. MNCG folds the difference of the pair currents up
into gate_p, and the floating pair carries it on to n. So m sits at a fixed level just above p,
while n, the driver gate, swings from 0.39 to 1.09 V over the range as the drivers need. The
quiet currents that bias the fold and the floating pair (MPSF into gate_p, MNSM out of m and MNSF
out of n) are all copies of one NMOS diode with equal degeneration, so they balance exactly and
the noise of their common reference cancels at gate_p. CZ (7.8 pF on Z) damps the Y1 loop.

At 3.3 V and 27 C the cell draws 77.7 uA from AVDD (IB_AMP is now 5 uA), against 110 uA allowed:

| part | current |
|---|---|
| IB diode | 5 uA |
| two tails | 51.5 uA |
| X and Z at idle | 5.4 uA |
| fold, floating pair and their references (MPSF, MPBQ, MPSL, MPSR) | 10 uA |
| class AB stacks and cascode gates (MPSN, MNSP, MPSC, MNSC) | 5 uA |

The figures below are from the schematic. The DC transfer and the saturation check come from a
scratch DC sweep of the amplifier with its loading int1 (Z held at VCM), stepped by 1 mV outward
from 0 mV, with the slope taken against its value at 0 mV.

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| amplifier noise, 1 Hz to 2 kHz | 1.26 uV | | | noise |
| supply current | 77.7 uA | 76.7 uA | 78.6 uA | scratch DC |
| ia_step settle_err_pct | 0.42 | 0.37 | 0.52 | ia_step |
| startup settle_us | 5.75 | 5.29 | 2.42 | startup |
| gain slope over ±25 mV, against 0 mV | -0.03 to +0.20 % | -0.12 to +0.24 % | -0.15 to +0.12 % | scratch DC |
| smallest Vds - Vdsat at ±25 mV | 136 mV (MNO) | 128 mV (MNO) | 68 mV (MPSF) | scratch DC |

## Noise budget
Every device here is flicker-dominated, so the budget was set from the kit's measured figures
(the notes on low-frequency noise) before sizing. A pair device's input noise reaches the bridge as
it is. A noise current at X or Z reaches it as i_n times 5.5 kOhm, and the X loop copies the X
branch's noise to Z, so all four output devices count. A current at gate_p, m or n is referred
through the pair transconductance (263 uS a device at 12.5 uA), like the mirror's. The device
figures below come from single-device decks built as in those notes (1 Hz to 2 kHz, tt), where
the kit's table has no entry for the size.

| group | devices | budget from device figures | allocation | noise bench, tt |
|---|---|---|---|---|
| pairs | MPY1, MPY2, MPY3, MPX | 4000/10 at 12.5 uA: 0.40 uV a device | 0.85 | 0.79 |
| output devices | MPOX, MPOZ, MNOX, MNOZ | MNO 200/10 over 3 kOhm at 2.5 uA: 64 pA, MPO 200/10 over 4 kOhm: 44 pA, each with its resistor, so four devices give 110 pA, times 5.5 kOhm: 0.61 uV | 0.8 | 0.60, and 0.63 with their resistors |
| R1a, R2a | 21 units of 0.5 kOhm | thermal floor | 0.62 | 0.62 |
| mirror | MNLP, MNLN, RLP, RLN | RL 12 kOhm at 25 uA: 47 pA, MNL 400/10 (0.9 uV at the gate) over 1 + gm R = 4.9: 60 pA, so 0.29 uV a side through 263 uS | | 0.38 |
| quiet currents | MPSF, MPBQ, MNQ, MNSF, MNSM, MNBL, MPSL and their resistors | thermal floor at 0.15 V (NMOS) and 0.3 V (PMOS) of drop: 49 pA through 263 uS | | 0.20 |
| output degeneration | RSX, RSZ, RNX, RNZ | counted with the output devices | | 0.20 |
| the rest | class AB stacks, floating pair, fold, tails, cascodes and their gates | | | 0.04 |
| mirror, quiet currents, degeneration and the rest | | 0.45 | 0.5 | 0.47 |
| amplifier | | 1.26 | 1.4 | 1.26 |

The mirror and the quiet currents are set by the headroom of their degeneration. The mirror has
0.3 V, because p must stay well below tail_loop at VA = 0.85 V. The sinks at n have 0.15 V,
because n falls to 0.39 V at fast_hot, and the sources at gate_p have 0.3 V, because gate_p idles
0.55 V under AVDD at fast_hot. Their thermal noise current, sqrt(4 k T I / V) in the band, is
what is left at those drops, so these currents are kept small (IB/4 to 3/4 IB).

## Mirror output at the driver gate
The first class AB cut took the mirror output straight to n, as in ddcc_int. But n idles at the
Vgs of MNO at 2.5 uA (0.55 V at tt, 0.43 V at fast_hot), and the mirror's 0.31 V of degeneration
left MNLN 0.24 V of Vds at tt. Its output resistance fell to 0.7 MOhm, the X loop's gain at n to
about 900, and the DC gain slope dipped by 3 % at 0 mV (scratch DC sweep, tt). At fast_hot MNLN
went into triode and the gain fell to 4.9. MNCG now folds m into gate_p, so m sits just above p
and n can be as low as the drivers need. The slope then held within 0.2 % at tt.

## Source into gate_p in triode
gate_p idles within one PMOS Vsg of AVDD (2.6 V at tt, 3.0 V at fast_hot), so MPSF, with 0.5 V of
degeneration, had only 0.19 V of Vsd at tt. Its output conductance (3.2 uS) loaded gate_p and the
gain slope dipped by 5 % at 0 mV (scratch DC sweep, tt). With 0.3 V of degeneration at 7.5 uA it
still dipped by 1.8 % at fast_hot, and with MPSF at 3/4 IB the dip is 0.15 %.

## Latch at a low VA
With m 0.25 V below p, the operating point at fast_hot came out with VA at 0.48 V and the loop pair
starved (scratch DC bench, fast_hot). At a low VA, tail_loop falls towards p, MPX (on p) loses
its Vsd first while MPY1 still conducts into m, and that imbalance drives X down further, so the
Y1 loop holds the state. The fold gate now puts m about 60 mV above p, so the m side starves first
and pulls X up, and no bench has found the low state since.

## Slow settling after the class AB change
With 40000 um2 pairs the step bench first rang (overshoot 7.4 %, settle_err_pct 1.10 at tt) while
the mirror still drove n. After the fold, 15 pF on Z and MPO at 400/10 over 8 kOhm settled to only
2.6 % at tt, with a time constant near 2.5 us, because the 19 pF of MPO gates on gate_p slowed the
X loop and the Y1 loop stretched it 11 times. MPO is now 200/10 over 4 kOhm (half the gate load and
a higher transconductance at 20 uA) and CZ is 7.8 pF. The 10 mV step then settles to 0.42 % at
tt, 0.37 % at slow_cold and 0.52 % at fast_hot. Without CZ the same step overshoots by 24 % at
slow_cold and rings for 5 us, though the small-signal Y1 loop at 0 mV shows no peaking at any
corner. A 9.6 pF bypass across each mirror resistor changed the settling by under 0.01 % and was
left out.

## Scaled noise of the bias reference
MPSF first copied a diode of IB/4, so the noise of MNQ and MPBQ reached gate_p six times over, and
the quiet currents gave 0.53 uV (noise bench, tt; RQQ alone 0.31 uV). MNQ and MPBQ now run at
MPSF's current, and the fold and floating-pair currents were halved, which brought the group to
0.18 uV and the amplifier from 1.37 to 1.26 uV.

## Offset spread from int1
The offset bench gave -2.44 to +2.91 mV (mean ± 3 sigma of 30 samples, tt) with the mirror
bypass caps in the cell, and -4.05 to +4.50 mV once they were removed. The caps carry no DC, but
the mismatch draws follow the order of the devices in the netlist, so every sample changed. From
VA at the null of each sample of the second run, the amplifier's own part is -0.09 ± 0.09 mV
(mean, sigma) and int1's part +0.32 ± 1.43 mV. The row therefore rests on int1's spread, which
this cell cannot move.

## Alpha mismatch under class AB
At idle the X and Z devices run at 2.5 uA with little degeneration, and past the crossover the
NMOS or the PMOS alone carries the branch. A mismatch between MPOX and MPOZ, or between MNOX
and MNOZ, therefore gives an alpha that differs between the two halves of the range, and the Y1
loop multiplies it by 11. Over 12 mismatch samples at tt (scratch DC sweep, seeds 1 to 12) the
worst slope deviation over ±25 mV had a median of 1.39 % and a maximum of 2.72 %, against 0.38 %
and 1.75 % for the class A cell. With the resistors' mismatch left out the gain spread was
1.03 % sigma (0.28 % for the class A cell). Larger output devices, or more degeneration where
gate_p has room, would cut it, at the cost of X-loop speed.

## Crossover distortion at the tone
The amp_tone bench drives the amplifier alone from the bridge's Thevenin equivalent with the 200 Hz
tone of 12.5 mV peak, loaded by int1 with its Z held, and reads one whole period after 1 ms. At
the commit that added it, `signoff sim` of that bench gave harmonics 2 to 10 of -61.81, -65.26 and
-67.65 dB against the fundamental (fast_hot, tt, slow_cold), and model_sndr, which now takes this
response for the tone, 61.11 and 66.93 dB at fast_hot and slow_cold. The DC transfer swept in
0.05 mV steps gives only -79 dB for the same tone at fast_hot, and the X tracking error
(Vx - Vy1 + Vy2 - Vy3) carries the same harmonics as the output, referred to the input. So the
error is dynamic and sits in the X loop.

At every zero crossing of the output current the class AB stage hands over between MPO and MNO.
Past the crossover only the active side's gate moves, and at the crossover both move while the
floating pair passes its current from one device to the other, so gate_p and n carry a hinge with
a bump on it. The pairs must deliver that charge, and the error is the charging current over the
pair transconductance. At fast_hot the harmonics of the X error were 2.8 uV with the tone at 50 Hz
and 10.1 uV at 200 Hz, against 1.3 uV from the DC sweep, so most of it grows with frequency.
The loop gain at 200 Hz, with the fold's drain taken apart from gate_p, is about 280 at the
crossover and 1400 at -25 mV (fast_hot), because the output stage's transconductance is lowest
where both devices idle.

Raising Ru alone does not help once the noise is held. In weak inversion the gate waveform
depends on the output current over the idle, and holding the output devices' share of the noise
at R1a = 11 kOhm needs half the idle, which gives back the same waveform. What does help is a
smaller gate charge per volt, a more linear class AB law, or more loop gain at 200 Hz.

### Attempts at the repair
Each was a scratch run on a changed copy of the cell, the amp_tone bench in 0.5 or 0.2 us steps
and the block benches on the same copy, unless it names a sign-off run.

1. Ru = 1 kOhm with the stage as drawn: -65.8 dB at fast_hot (1 us steps), but the noise bench
   read 2.57 uV at tt, and with the idle halved to keep the noise the figure fell back to
   -63.4 dB. With the drawn stage the Y1 loop also rang under int1's DAC kicks at slow_cold and
   -20 mV (VA moved by ±90 mV against ±15 mV at Ru = 0.5 kOhm).
2. Ru = 1 kOhm with MPO and MNO at 30/10 um, an idle of IB/8 over 20 kOhm of degeneration, and CZ
   at 11.9 pF so that the 10 mV step no longer overshoots. A `signoff run` of the models
   configuration on that cell, stopped before the channel, recovery and fault benches had
   finished, gave the supply row 0.292 mA at its worst input (ff, +25 mV), the noise 2.331 uV,
   ia_step 0.48 % at worst, start-up 7.9 us, the offset -0.84 to +0.73 mV and the agreement
   0.0133 at worst, all met, and harmonics of -68.89, -71.06 and -71.17 dB (fast_hot, tt,
   slow_cold). But dac_edge read 24.5, 10.3 and -64.2 uV (fast_hot, tt, slow_cold) against
   ±8 uV, and model_sndr 66.25 and 62.73 dB, because int1's edge charge moved. With CZ at 7.8 pF dac_edge read 32.3 and -10.9 uV at fast_hot and
   slow_cold.
3. A second stage in the X loop. The mirror was turned so that p is a high-impedance node, an NMOS
   transconductor from p into gate_p replaced the fold, and p got 160 kOhm in series with 50 pF of
   MOS capacitance. The loop gain at 200 Hz rose to 15,000 at the crossover and the harmonics fell
   to -79.2 dB at fast_hot (0.1 us steps). But ia_step read 4.6 % at fast_hot. The loop's slow
   pole near its zero is multiplied by 11 by the Y1 loop, as every X-loop error is, and its
   residue goes as 11 times the zero over the X loop's own unity-gain frequency (about 0.5 MHz).
   A clean step needs the zero below about a 44th of that, where it no longer helps at 200 Hz.
4. Output devices in strong inversion (series stacks, 3.75 uA idle at 0.25 V of overdrive), whose
   push-pull is linear to 4 times the idle when both gates move together. With a fixed voltage
   source between gate_p and n standing in for a class AB control, only to bound the idea, the
   harmonics were -77.4 dB at tt and -79.7 dB at slow_cold, but at fast_hot the quiet sources left
   compliance as both gates swung. With their degeneration cut to a third the figures were -76.7,
   -72.6 and -81.6 dB (tt, fast_hot, slow_cold), with 2.44 uV of noise and ia_step at 1.10 % at
   fast_hot. The same devices with the floating pair lengthened to act as that source gave -73.2,
   -68.9 and -74.5 dB, and ia_step 2.27 % at fast_hot.

None of these holds the sndr row at fast_hot with every other row, so the cell stays as drawn and
the sndr, amp_harmonics and idd rows stand in signoff/pending. Two couplings decide the next
step. Ru sets the resistance at VA, 11 R2a because the Y1 loop is regenerative, and int1's input
pair kicks VA at every DAC edge, so the area of that kick doubles with Ru and dac_edge moves with
it. And any extra gain that the X loop gets below its unity-gain frequency comes back 11 times
over as slow settling of the amplifier.

## Channel transient time
A channel run of 160 us at tt (+20 mV) took the same number of timepoints and iterations with
this cell as with the class A cell (27387 and 27372 accepted, 109639 and 110424 iterations),
but 17 to 24 % more CPU time (two runs side by side). The cell has 40 MOS devices instead of 23. The channel
bench at tt took 307 to 378 s a run on the shared machine, against 194 to 211 s in the CI run.

## Earlier class A cell
The notes below record the class A cell that preceded the class AB stage.

### IB pin near the floor
The first bias hung a second PMOS diode under the IB diode to make the PMOS cascode gate. Body
effect put that diode at 1.33 V, so the IB pin sat at 0.68 V at 3.3 V and would leave the bias
block's sink no compliance at 3.0 V. The IB pin now lands on the IB diode alone (about 2.0 V), and
the cascode gates come from copies of IB into their own diodes.

### Output-device flicker
With plain class A sources and drivers (65 uA, Vov near 0.5 V, 400 to 800 um2) each of the four
output devices gave 3.9 uV rms from 1 Hz to 2 kHz at the input, and the amplifier read 9.0 uV.
Higher overdrive barely helps these devices, because their flicker grows with Vgs. We degenerated
the PMOS sources by 0.8 V in wide rppd and doubled their area (0.57 uV each), and degenerated the
NMOS drivers and the mirror too, which brought the amplifier to 4.0 uV.

### Output stuck low past +22 mV
Degeneration of the NMOS drivers (5 kOhm) and of the mirror (55 kOhm) raised n and p to 1.3 and 1.36 V.
At VA = 0.85 V the loop pair's tail sits near 1.48 V, so the pair ran out of Vsd, the X loop lost its
gain and the regenerative Y1 loop jumped VA to 0.63 V at +23 mV. The drivers now have 2 kOhm and
the mirror one 27 kOhm unit, so p idles at 1.05 V. The DC sweep is linear from -30 to +30 mV and
retraces in both directions, at the cost of 0.7 uV more noise.

### Noise cut and the X loop
The amplifier read 4.7 uV, mostly flicker of the input pairs and of the NMOS drivers. We made the
pairs 1800/5 (9000 um2) and doubled the tails to 12 uA, lengthened the drivers, sources and mirror,
and widened the rppd degeneration, whose flicker was twice its thermal noise. Drivers of 10,000 um2
settled the 10 mV step only to 3 % in 10 us, and 400/16 reached 0.71 % at tt but 2.7 % at fast_hot,
because the drivers' gate capacitance on n slows the X loop and the Y1 loop stretches that lag 11
times. The drivers are now 300/13, which settles to 0.37 % at tt and 0.66 % at fast_hot. The three
cascode and replica bias copies run at IB/4 to pay for the tails, and the amplifier reads 2.44 uV
at 166 uA.

### Mirror headroom with 12 uA tails
Doubling the tails put 12 uA through each 27 kOhm mirror degeneration, and p rose to 1.38 V, which
left the loop pair 0.13 V of Vsd at VA = 0.85 V. The mirror is now 96/24 with 13.5 kOhm, so p idles
at 1.05 V and the DC sweep keeps a gain slope within 0.4 % over ±25 mV.

### Slow output sources after the supply ramp
In the start-up bench VA - VCM crept up at about 10 mV/us after the ramp and overshot to 0.25 V near
43 us, so it was within 50 mV of 0.2 V only from 30 us at tt and 44 us at slow_cold. The MPO gates
(gate_p, about 30 pF) are dragged up with AVDD during the ramp, and the replica pulled them down with
IB/4 through 488 kOhm, so the sources stayed below the X and Z current for 30 us and the X loop held
the drivers off. The replica now runs at the full IB through 98 kOhm, and the PMOS cascode diode
runs at IB/8. VA - VCM now stays within 50 mV of 0.2 V from 20.5 us at tt, 19.6 us at slow_cold
and 21.5 us at fast_hot, after a brief overshoot to 0.28 V near 17 us.

### Gain compression at the range edge when fast and hot
At fast_hot the gain slope fell by 11 % at -25 mV and by 2.5 % at +25 mV. At -25 mV the drivers
hold n at 1.12 V, while the weak-inversion loop pair puts tail_loop only 0.42 V above VA, so MPY1
had 0.15 V of Vsd and its output resistance fell from 34 to 1.7 MOhm. At +25 mV the drivers fall to
11 uA and n to 0.55 V, where the output conductance of MNLN turns the swing of n into an error
current. We lengthened the pairs to 1350/10, which lifts tail_loop by 80 mV, and widened the mirror
to 384/36. The replica runs at twice the density of MPO for 2.5 % more class A current when hot, and
11 uA tails pay for it. The slope now holds within 0.60 % of its value at 0 mV at fast_hot, 0.19 %
at tt and 0.17 % at slow_cold, and the amplifier reads 2.42 uV at 165.3 uA.
