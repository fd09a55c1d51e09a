# ddcc_int design notes

## X loop stuck at the rail
The first netlist drove the NMOS output gates from a net of their own, so the mirror output n floated
and X sat at 1.66 V for every input. We tied n to the NMOS output gates, which makes n the
high-impedance node of the class AB stage, and X then tracked Y3 within 10 mV.

## Offset from the floating-pair sink
Lengthening only the sink that takes the floating-pair current out of n (MNSF) broke its ratio to its
reference, and X sat 290 mV above its target. Every current error at n is divided by the degenerated
pair transconductance (about 2 uS), so 0.6 uA shows up as hundreds of millivolts. We lengthened MNSF
and its reference MNB1 together (L 8 um), which restored the offset to 3 mV.

## Output drivers in triode
The first cascode bias left 0.11 V across MNO and 0.16 V across MPO, both below their saturation
voltage, so the loop gain was 44 dB. The triode foot devices of the cascode stacks were lengthened to
L 8 um, which puts the drivers in saturation and raises the loop gain to 47 dB.

## Rise and fall skew from the degeneration resistors
With the rppd body on AVSS the X falling edge after a 0.7 V DAC step was 15 ns later than the rising
edge. The signal pair common mode moves with the DAC, and the substrate capacitance of the 300 kOhm
source chains charges through them differently in the two directions. The units now sit in the pair
N-well (body on the tail), which brings the skew to 2.5 ns at Y3 = VCM.

## Flicker of the class AB bias at n
int1 gave 31 uV rms at the bridge in the noise bench, mostly flicker from the sources that feed
node n. Every current there is divided by the degenerated pair transconductance (about 3 uS). The
floating pair current (now IB/2) comes from one long NMOS diode, MNBL. MNSF copies it out of n and
MPSF copies it through MNQ and MPBQ into gate_p, so the noise of the reference appears on both sides
and cancels. The VBN stack no longer feeds n, because it only sets the quiescent current.

## Flicker of the mirror load
MNLP and MNLN gave 11.5 uV each. A larger mirror would move its pole, which lies inside the X loop.
Instead each side has 150 kOhm to AVSS, bypassed by 2.4 pF, which brings them to 2.2 uV. The mirror
output impedance is now high enough that n no longer has to idle at p (0.71 V against 1.10 V).

## Flicker of the PMOS output devices
MPOX and MPOZ gave 9.3 uV each. A 19 kOhm source resistor on each (three 8 um wide units, and the
same units under MPB1) brought them to 2.5 uV. Five units cut them to 0.9 uV, but the integrator
loss then changed sign and the bench's Z search settled at 1.4 to 2.5 V. The settling fix below
went back to one unit (6 kOhm, 5.6 uV each).

## Long stack fingers and the operating point
With L = 40 um on the MPSF side as well, the integrators bench lost its operating point (timestep too
small) or left Z far from VCM. The PMOS side of the floating source uses L = 8 um.

## Slow X settling after the noise changes
With the noise changes int1's X was still 60 to 150 mV off 98 ns after a DAC edge (Y2 square wave
through 2 kOhm, Y3 at VCM and VCM +- 0.2 V), and int2 rang at about 13 MHz with 40 mV left. Three
causes showed up. The 19 kOhm under MPO dropped 0.22 V that the PMOS cascode bias did not know about,
so MPO sat in triode and X rose slowly. The large MNO gates (1 pF at n) set a slow X loop. The mirror
pole at p was the second pole that made int2 ring. MPC2 and MNC2 are now longer (16 and 12 um) so both
drivers saturate, MNO is 30/2.5 with 6 kOhm under it (and scaled resistors under MNB1, MNSP and MNSC),
MPO keeps one unit, and the mirror is 8/2. MPBQ and MPSF got 200 kOhm each to pay back the noise.
Both integrators now track within 26 mV from 98 ns at tt, slow_cold and fast_hot, int1 noise is
11.3 uV at the bridge (was 11.8) and the cell draws 36.7 uA (was 38.6). MNB1 went to W 14 um to
bring the idle current back down.

## Well junctions of the pairs
Each pair's N-well carries the pair and its twelve 1 x 192 um degeneration units and is tied to the
pair's tail. With the units at a 2 um pitch beside the pair, the well is about 24 x 208 um, and
28 x 212 um with 2 um of margin a side. Its junction to the substrate is now in the schematic
(the kit's ddnwpsub, written as an isolbox with its inner junction shorted, because the sign-off
netlist reader knows isolbox as a kit device and not ddnwpsub). At 2.2 V of reverse bias it is
0.34 pF at tt, 0.31 pF at slow_cold and 0.31 pF at fast_hot, on each tail.

The integrators bench still passes at tt and fast_hot with the junctions (int1 54.9 and 52.3 dB,
int2 65.2 and 62.5 dB, pole ratios 0.0018 and 0.0024 for int1, 0.00054 and 0.00075 for int2). At
slow_cold its held operating point no longer converges. Gmin and source stepping fail, ngspice
falls back to a transient operating point, and the bench prints int1's Z at 1.042 V and int2's at
1.196 V, so its figures there (int1 56.2 dB, int2 66.3 dB) come from a wrong operating point and are
not a pass. Without the junctions, or with only one of the two wells' junctions, or with 1 TOhm in
place of each junction, the same deck converges and prints Z at 1.1000 V. More DC iterations
(itl1 1000) or gmin steps (50) did not help. The bench's search needs a start that converges with
the junctions in place (a nodeset on the tails, for example), and until it has one the slow_cold
figures of both integrators are not valid.
