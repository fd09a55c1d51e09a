# Start-up notes

## Integrator windup during the supply ramp
In the startup bench VCM, REFP and REFN come up behind 50 Ohm and 100 nF, so VCM is only 0.62 V
when the 10 us ramp ends. While the levels lag, the comparator holds D = 0 and both integrators
wind up, with x1 and x2 near VCM - 0.9 V by 15 us. The second-order loop then overshoots, int2's Z
sits at the rail from 50 to 85 us, and settle_us read 73 us at tt. We added the por cell to the
modulator. An NMOS detector on VCM starts a 1.5 MOhm by 10 pF delay, and until it runs out two NMOS
switches hold x1 and x2 at VCM. At tt the detector trips at 11.5 us (VCM 0.74 V) and the hold lets
go at 27.6 us (VCM 1.09 V). After 30 us x1 - VCM then stays within +6 and +104 mV and x2 - VCM
within -18 and +40 mV.

## Hold released before the amplifier
The first delay (1 MOhm and an inverter switching at 1.3 V) let go at 14.4 us at fast_hot, while
VA was still 0.39 V below VCM because the amplifier had not started. int1 then wound down in 2 us
and int2 clipped as before. We made the first inverter switch near 0.6 AVDD and raised the delay
resistor to 1.5 MOhm, so the hold now lets go at 25.0 us at fast_hot and 27.6 us at tt, after VA
has settled near its target.

## Detector current in operation
A detector with a plain PMOS load would draw its load current whenever VCM is up. The load gate
is driven by rstb, so it is switched off once the hold is released and the cell then draws 0.19 nA
from AVDD at fast_hot. The released state is also the only DC solution with VCM up, so the channel
benches that start from .ic find the switches open.

## X tracking after a DAC edge
With the hold in place the startup bench read 80.0 us (the run length) at tt and 79.0 us at
fast_hot, no longer for windup. Every failing point after 45 us lay between 0.10 and 0.17 of a
period after a DAC edge, where int1's X still trailed its 0.7 V step by 50 to 127 mV. The same
tail gave x_track_mv above 50 mV in the channel bench. With int1's own cell the bench read 78 us
at tt for the same reason. The X stage of that cell was reworked (see the notes on ddcc_int1),
and the bench now settles at 5.64, 5.23 and 2.27 us at tt, slow_cold and fast_hot (in the CI run
that the README quotes, with int1 extracted; the schematic gave the same), set by VA reaching its
target.

## Rail states after an overload
A lossless integrator has no operating point inside its range, and once one sits at a rail the
loop may not get it back. The recovery bench starts the channel at 0 mV, clock running, from the
channel bench's defined start with one Z moved to a rail by .ic (int1 or int2, upper rail at
AVDD - 0.2 V or lower rail at 0.2 V), and reads how long it takes until the hold is released,
every DDCC tracks its X within 50 mV (first tenth of each period skipped) and x1 and x2 stay
within VCM ± 0.15 V and ± 0.4 V. Those windows are the architecture's normal swings (±0.1 V and
±0.3 V) with 50 mV and 0.1 V of margin. In a healthy channel run at tt, x1 stays within -0.103 and
+0.108 V of VCM at ±20 mV and ±0.057 V at 0 mV, and x2 within ±0.047 V. All four cases are run,
since none can be ruled out: int2 has two rail states of its own, and int1 ramps into either
while int2 sits at one.

Without a recovery path (first-stage cells, tt) no case but one recovered within the 64 us run:

| case | recovery (us) | what happened |
|---|---|---|
| int1 at the upper rail | 64 (run length) | int2 ran to its upper rail (3.234 V) at 4 us and stayed there until 40 us while int1 ramped down at 45 mV/us, then overshot to int2's lower rail (0.095 V) |
| int1 at the lower rail | 64 (run length) | int2 at its lower rail from 2 to 22 us, then x2 swinging by ±0.7 V about VCM to the end |
| int2 at the upper rail | 64 (run length) | as the first case |
| int2 at the lower rail | 41.1 | |

The run took 219 s of CPU.

## Re-armed hold
The por cell now watches both Z nodes. An NMOS with its gate on Z and its source on VCM conducts
once Z passes VCM + 1 V or so, and a wide PMOS with its source and well on VCM conducts once Z
falls below VCM - 0.65 V or so. Each drives a small mirror against a 0.5/40 um load, and either
mirror pulls the alarm node high, which empties the delay capacitor through a 4/0.45 um NMOS
within nanoseconds. The hold then asserts, pulls x1 and x2 to VCM within a few hundred ns, and
lasts until the 1.5 MOhm by 10 pF delay has run out again, 14 to 18 us later. The loop then
starts from x1 = x2 = VCM, as after the supply ramp. The detectors see Z on gates only, and no
current flows in them while both Z are inside their windows. In a DC sweep of one Z with the
other at VCM, the detectors trip at:

| corner | lower trip (V) | upper trip (V) |
|---|---|---|
| tt | 0.45 | 2.09 |
| slow_cold | 0.32 | 2.17 |
| fast_hot | 0.62 | 1.98 |

The rails lie at 0.10 V and 3.23 V (tt), and the normal swings end at 0.8 V and 1.4 V, so the
narrowest margin is 0.18 V between the lower trip at fast_hot and x2's normal swing.

The leakage of the por into each Z at the edge of the normal swing is printed by the recovery bench
from two more por cells with their Z pins held at VCM ± 0.1 V and VCM ± 0.3 V, less the current that
the same levels draw on bare nodes, which is the simulator's node shunt. It was 1.2 to 1.35 pA at tt
before the shunt was added to the sign-off options. With the shunt the bench prints 12 to 27 pA at
tt and up to 35 pA at fast_hot (schematic, CI run of commit 24a42ef). The bare nodes take out only
the shunt on the Z pins, not those on the por's inner nodes, so these figures are not the por's own
leakage alone. Both are under 0.01 % of R2's current there (400 pA for int1, 0.1 V over 25 kOhm,
and 100 pA for int2, 0.3 V over 300 kOhm).
