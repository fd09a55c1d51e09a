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

## What still holds settle_us above 50 us
With the hold in place the startup bench reads 80.0 us (the run length) at tt and 79.0 us at
fast_hot, and no longer for windup. Every failing point after 45 us lies between 0.10 and 0.17 of
a period after a DAC edge, where int1's X still trails its 0.7 V step by 50 to 127 mV (about 40 ns of exponential
tail). The same tail gives x_track_mv above 50 mV in the channel bench, so it belongs to the
ddcc_int X loop. If the first fifth of each period were left out instead, the bench would settle at
33.0 us (tt) and 23.2 us (fast_hot), set then by VA - VCM, which overshoots to 0.250 V near 43 us
at tt while the amplifier bias settles.
