# ddcc_amp and amplifier design notes

## IB pin near the floor
The first bias hung a second PMOS diode under the IB diode to make the PMOS cascode gate. Body
effect put that diode at 1.33 V, so the IB pin sat at 0.68 V at 3.3 V and would leave the bias
block's sink no compliance at 3.0 V. The IB pin now lands on the IB diode alone (about 2.0 V), and
the cascode gates come from copies of IB into their own diodes.

## Output-device flicker
With plain class A sources and drivers (65 uA, Vov near 0.5 V, 400 to 800 um2) each of the four
output devices gave 3.9 uV rms from 1 Hz to 2 kHz at the input, and the amplifier read 9.0 uV.
Higher overdrive barely helps these devices, because their flicker grows with Vgs. We degenerated
the PMOS sources by 0.8 V in wide rppd and doubled their area (0.57 uV each), and degenerated the
NMOS drivers and the mirror too, which brought the amplifier to 4.0 uV.

## Output stuck low past +22 mV
Degeneration of the NMOS drivers (5 kOhm) and of the mirror (55 kOhm) raised n and p to 1.3 and 1.36 V.
At VA = 0.85 V the loop pair's tail sits near 1.48 V, so the pair ran out of Vsd, the X loop lost its
gain and the regenerative Y1 loop jumped VA to 0.63 V at +23 mV. The drivers now have 2 kOhm and
the mirror one 27 kOhm unit, so p idles at 1.05 V. The DC sweep is linear from -30 to +30 mV and
retraces in both directions, at the cost of 0.7 uV more noise.

## Noise cut and the X loop
The amplifier read 4.7 uV, mostly flicker of the input pairs and of the NMOS drivers. We made the
pairs 1800/5 (9000 um2) and doubled the tails to 12 uA, lengthened the drivers, sources and mirror,
and widened the rppd degeneration, whose flicker was twice its thermal noise. Drivers of 10,000 um2
settled the 10 mV step only to 3 % in 10 us, and 400/16 reached 0.71 % at tt but 2.7 % at fast_hot,
because the drivers' gate capacitance on n slows the X loop and the Y1 loop stretches that lag 11
times. The drivers are now 300/13, which settles to 0.37 % at tt and 0.66 % at fast_hot. The three
cascode and replica bias copies run at IB/4 to pay for the tails, and the amplifier reads 2.44 uV
at 166 uA.

## Mirror headroom with 12 uA tails
Doubling the tails put 12 uA through each 27 kOhm mirror degeneration, and p rose to 1.38 V, which
left the loop pair 0.13 V of Vsd at VA = 0.85 V. The mirror is now 96/24 with 13.5 kOhm, so p idles
at 1.05 V and the DC sweep keeps a gain slope within 0.4 % over ±25 mV.

## Slow output sources after the supply ramp
In the start-up bench VA - VCM crept up at about 10 mV/us after the ramp and overshot to 0.25 V near
43 us, so it was within 50 mV of 0.2 V only from 30 us at tt and 44 us at slow_cold. The MPO gates
(gate_p, about 30 pF) are dragged up with AVDD during the ramp, and the replica pulled them down with
IB/4 through 488 kOhm, so the sources stayed below the X and Z current for 30 us and the X loop held
the drivers off. The replica now runs at the full IB through 98 kOhm, and the PMOS cascode diode
runs at IB/8. VA - VCM now stays within 50 mV of 0.2 V from 20.5 us at tt, 19.6 us at slow_cold
and 21.5 us at fast_hot, after a brief overshoot to 0.28 V near 17 us.

## Gain compression at the range edge when fast and hot
At fast_hot the gain slope fell by 11 % at -25 mV and by 2.5 % at +25 mV. At -25 mV the drivers
hold n at 1.12 V, while the weak-inversion loop pair puts tail_loop only 0.42 V above VA, so MPY1
had 0.15 V of Vsd and its output resistance fell from 34 to 1.7 MOhm. At +25 mV the drivers fall to
11 uA and n to 0.55 V, where the output conductance of MNLN turns the swing of n into an error
current. We lengthened the pairs to 1350/10, which lifts tail_loop by 80 mV, and widened the mirror
to 384/36. The replica runs at twice the density of MPO for 2.5 % more class A current when hot, and
11 uA tails pay for it. The slope now holds within 0.60 % of its value at 0 mV at fast_hot, 0.19 %
at tt and 0.17 % at slow_cold, and the amplifier reads 2.42 uV at 165.3 uA.
