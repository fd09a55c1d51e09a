# Channel design notes

## int2 too slow to track its X terminal
In the first channel run at tt, int2's X tracking error reached 107 mV 50 to 100 ns after each
DAC edge and still 65 mV past the first tenth of the period, so x_track_mv read 65.7 mV against
50 mV. With IB_INT2 = 1 uA the degenerated pairs run on 0.67 uA tails, and the X loop of int2
settles in about 300 ns. int1 on 3 uA settled within 13 mV. We now bias int2 like int1
(IB_INT2 = 3 uA), which costs 26 uA of supply current and leaves the total under 0.3 mA.

## Supply node in the comparator's edges
The first -20 mV run stopped at 222 us with 'timestep too small' on avdd. The comparator's
edges drew their charge through the bench's 1 Ohm alone. The channel now carries 20 pF of cap_cmim
decoupling on AVDD and 5 pF on DVDD, as the chip would.

## Timestep failures at the clock edge
Channel and startup runs stopped now and then with 'timestep too small', always 1 to 2 ns into a
rising CLK edge, with ngspice naming avdd or the thermal node of an rppd unit. The same run passed
or failed with small changes of trtol (7, 10, 12, 15), and itl4 = 50 changed nothing. A dump of
one failure showed the last accepted point 1.5 ns into the bench's 5 ns ramp, with the comparator's
clock inverter just starting to switch, so the corner of the ramp reached that inverter's gate
unfiltered through the bench's 50 Ohm. The channel now takes CLK through 1 kOhm of rppd and 0.5 pF
of cap_cmim, as an input pin's protection would, which rounds the corner by 0.5 ns. Four runs that
had stopped at 26, 137, 152 and 171 us then ran through, and so did a fifth short case. Raising
chgtol to 1e-12 had also cured the stops, but it let a startup run at tt end with int2's X and Z
both at 3.23 V from 72 us on, so we kept the default charge tolerance.

## int2 at the rail
That startup run shows that the lossless integrator can sit with X and Z both at the upper rail,
where the X current through R1 equals the Z current through R2. int2 did not leave that state in
18 us although int1 kept driving x1. It appeared only with the relaxed charge tolerance, but a
state at the rail that the loop cannot leave is a hazard of the circuit, so it stands in the
pending list until a bench shows that int2 leaves it.

## Loading integrator in the amplifier benches
At slow_cold the ia_step bench's operating point failed, ngspice fell back to a transient
operating point, and the run started with VA at 0.94 V. The step then read 0.26 V and
settle_err_pct 4.4 %. The int1 that loads the amplifier had its Z held at VCM through 10 kOhm,
which left it nearly lossless and hard to solve. It is now held through 1 Ohm, as in the
integrators bench, in both ia_step and cmrr, and the operating point converges at every corner.

## Pair-well junctions in the channel
With the junctions of the integrators' pair wells and the comparator's pair well in the schematic
(0.31 to 0.34 pF on each integrator tail), and int1's DAC edge shaped to 40 ns, the channel bench at
tt gives means of -0.5867, 0 and +0.5733 (transfer_err 0.0152, rise_min 0.573), but x_track_mv
reads 110.5 mV. int1 gives 110.5, 89.7 and 64.7 mV at -20, 0 and +20 mV, int2 37.1, 38.3 and
38.9 mV (it gave up to 26 mV without the junctions). int1's tails must follow the 0.35 V common-mode
step of each DAC edge, which their 2 uA cannot do in the first tenth of a period (see the notes on
the DAC). The three runs took 322, 410 and 325 s of CPU, against 194 to 211 s before.

## int2 at ff, 105 C with slow passives
The first run of the corner crossings (doc/crossings.md) found the startup row at 59.5 us and the
recovery row at 62.6 us at ff, 3.6 V, 105 C with wcs resistors and capacitors. In both, int2's X
was 51 to 56 mV off at a tenth of a period after a DAC edge, from 36.8 to 41.2 mV at the three
sign-off corners. With IB_INT2 at 4 uA the same startup deck settles at 2.8 us, with int2 within
36.2 mV, and the recovery deck reads 22.4 us. int2 now draws about 12 uA more.

## Pivot tolerance at low temperature
Two crossing runs at ss, -40 C with bcs passives stopped: dac_edge with 'timestep too small' on
avdd, and one recovery case whose transient operating point failed. A profile of 20 us of the
channel deck showed why slow_cold runs took twice the CPU of tt. The iteration and timepoint
counts were the same, but the matrix factorisation took 13.1 s against 2.5 s, because pivots
fell under the default pivtol and Sparse reordered on every step. With pivtol = 1e-16 in the
sign-off options the same deck takes the same 15285 iterations and 1004 rejected timepoints, the
factorisation drops to 2.2 to 2.8 s, and both stopped crossing runs complete.

## trtol against the default
The sign-off options run every transient with trtol = 12. One channel run at tt with the default
trtol (7) was compared with trtol = 12 on the same netlist (the design at commit e0a21e7,
schematic, decks of `signoff sim signoff/kitad.toml channel --corner tt` rerun with the
option changed):

| input | mean, trtol 12 | mean, default | worst X tracking (mV), trtol 12 | default | CPU (s), trtol 12 | default |
|---|---|---|---|---|---|---|
| -20 mV | -0.5800 | -0.5800 | 36.82 | 36.49 | 266 | 309 |
| 0 mV | 0.0000 | 0.0000 | 37.99 | 37.63 | 345 | 634 |
| +20 mV | +0.5867 | +0.5867 | 38.58 | 38.24 | 284 | 344 |

The means agree exactly and x_track_mv within 0.4 mV. The CPU figures were taken while other runs
shared the machine, so they vary by up to a third between runs of the same deck.

## Node shunt
The second crossing run, with the new pivot tolerance, stopped three decks with 'timestep too
small': startup at ff, 3.0 V, 105 C during the supply ramp (node avdd), and recovery at ss, -40 C
with both passive corners (int2's R1 chain and the amplifier's class AB stack). gmin = 1e-11 and
itl4 = 40 did not help, and abstol = 1e-11 moved the stop to another node. rshunt = 1e11 in the
sign-off options let all of them run through (startup 0 us, recovery 15.9 us at ss, -40 C, 3.6 V),
and it puts 10 pA at 1 V on each node, against the 4 uA through int1's R2 at 0.1 V.

## Run time of the channel bench
Each of the channel bench's three 320-cycle transients should take at most 240 s of CPU (the
transient analysis time that the deck prints) at every corner. Three changes were tried.

| attempt | tt (s) | slow_cold (s) | fast_hot (s) | kept |
|---|---|---|---|---|
| none, int1's first cell (three runs at once on the shared machine) | 282 to 311 | 509 to 590 | 277 to 337 | |
| bias chains of equal rppd units as one rppd with bends each (237 to 149 rppd instances), same cells | 226 to 247 | 438 to 523 | 236 to 249 | no |
| `.option klu` on the channel deck | 199 to 259 at all corners | | | no |
| pivtol = 1e-16 in the sign-off options, the present cells (CI run at commit b392f84) | 264 to 317 | 264 to 326 | 267 to 316 | yes |

In the CI run of commit 810afff, with nothing else on the machine, they took 254 to 315 s.

The bends kept every chain's resistance within 60 ppm and the means unchanged, but with the pivot
change four slow_cold runs of the channel stopped with 'timestep too small', so they were left
out. KLU failed the operating point in 6 of 18 transients, and in every run of tt at 0 mV. The
pivot tolerance removes the extra factorisation time at slow_cold (see above), and the three
corners now cost about the same. A longer step limit (50 ns) saved 4 % of the iterations and
was not kept.

What is left is device evaluation, three quarters of a run, and a fifth of the time points are
rejected for truncation error. The CI run uses all eight cores at once, which alone adds up to a
third to each figure. The budget stays open in the pending list.

## Extracted int1
Magic writes every finger of a device as its own instance, 521 MOS in int1 against 43 in its
schematic. With that netlist the first 320-cycle transient of the channel at tt took 1206 s of
CPU, against 264 s for the same run on the schematic. layout/merge_fingers.py now joins the
fingers of each device into one instance with ng, the way the schematic writes it, and keeps every
wiring capacitance. These runs were made outside CI with two or three runs on the machine at once:

| netlist of int1 | tt (s) | fast_hot (s) |
|---|---|---|
| schematic | 264, 301, 302 | |
| extracted, fingers apart | 1206 (first transient only) | |
| extracted, fingers joined | 312, 341, 355 | 355, 397, 339 |

The joined netlist still costs 15 to 20 % over the schematic, from the wiring capacitance and the
resistor bodies that the extraction adds as nodes of their own.

## Decimator clock
DCLK comes from the clock_shifter cell, one hv inverter on DVDD fed by the filtered CLK, the same
stage that gives DOUT. It rises when CLK falls, so the decimator takes DOUT about 480 ns after the
comparator has decided. The channel bench prints DOUT's least setup and hold around DCLK's rising
edge over the averaged cycles, 487.22 and 487.49 ns at tt in the CI run of commit e10fbbe.

With DOUT and DCLK unloaded, the startup bench at tt stopped at 53.7 us with 'timestep too small'
at AVDD in the CI run of commit fccf8b9, while slow_cold and fast_hot passed. Either the clock
shifter alone or the comparator's slower DB driver alone ran through. The benches now load DOUT and
DCLK with 10 fF each for the decimator's inputs and their wiring, as every block's next stage must
be there, and the run completes (5.64 us at tt). A 10 ns step limit in that bench also ran through
and was not kept.
