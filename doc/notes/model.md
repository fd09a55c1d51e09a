# Channel model

The model is a real-number SystemVerilog description of the channel that runs in Icarus Verilog
(`iverilog -g2012`). It is what we use for records too long for the transistor channel, the
204,800-cycle SNDR run first of all. Each block is one module in model/, and the top (channel.sv)
steps them one clock period at a time. The modules hold their state in reals and expose update
tasks and functions that the top calls in order, so no event ordering between real-valued ports is
involved. kitad/model.py writes the setup, compiles and runs the model and reads the bits back.

All voltages are taken against VCM = 1.1 V, in volts, and every other quantity is in SI units.

## Equations

| block | module | equation |
|---|---|---|
| bridge and amplifier, DC input | amplifier.sv | u = vin + n(t), va = a0 + a1 u + a2 u^2 + a3 u^3 |
| bridge and amplifier, the tone | amplifier.sv | va = c0 + sum over k = 1 to 10 of (ck cos(2 pi k f t) + sk sin(2 pi k f t)) + a1 n(t) |
| int1, int2 | integrator.sv | C dv/dt = i(w, d) + g v, w = x - vdac[d], i(w, d) = c0[d] + c1[d] w + c2[d] w^2 + c3[d] w^3, v held in [low, high] |
| DAC edge | integrator.sv | C v steps by -(i_after - i_before) tau_edge(x), tau_edge(x) = p0 + p1 x + p2 x^2, one polynomial for rising and one for falling Y2 edges |
| comparator | comparator.sv | d = (v_int2 > offset) at each rising clock edge t_k = 10 ns + k T |
| DAC | dac.sv | vdac_int1[d] and vdac_int2[d], D = 1 puts the higher level on both integrators |

For the tone, va is the Fourier series of the transistor amplifier's own response to that tone at
the corner, so that what the amplifier does in time (the charge of its class AB hand-over at each
zero crossing, which a DC sweep does not see) reaches the loop. A run of any other tone, or with a
DC offset on the tone, stops with an error, since the series holds for one input only. The noise
rides on the tone through the small-signal gain a1.

x is VA for int1 and int1's v for int2. The loss g is signed, and a positive g is regenerative. i is
the Z current as measured, so the common-mode sensitivity of the signal pair (c1 differing between
the two DAC states) and odd-order compression (c3) enter without further terms. The edge term is
the equivalent delay of kitad/edge.py, which treats each DAC edge as an ideal step at t_k plus a
delay. With i evaluated at the present w just before and just after the edge, that delay is
exactly the charge that the model adds.

The run starts from the transistor channel's defined state. At t = 0 int1 sits at 0.25 x 10 x vin(0),
int2 at 0 and the latch at D = 0, and the first rising edge comes at 10 ns. At each edge the
comparator decides on int2, the edge charge is added to both integrators from their state before the
edge, and the new decision is written as bit k. The period is then integrated at the new DAC state.
A tone is evaluated at every sub-step, while the noise sample k is held over [t_k, t_k + T).

Each period is integrated in 32 equal trapezoid sub-steps. The loss term is taken implicitly in the
same step, so the update stays explicit in v. For a lossless integrator with a DC input the
trapezoid rule is exact (w1 is constant and x2 is a ramp within a period), and the tests compare the
model bit for bit with the ideal loop integrated in closed form over 3000 cycles, both for DC
inputs and for the 200 Hz tone.

## Parameter file

The block benches write one JSON file a corner, and model/ideal.json holds the design's nominal
values, written by hand. kitad/model.py rejects a file with a missing or unknown key, a list of the
wrong length, a value that is not a finite number, a capacitance that is not positive, an empty
clip range or DAC levels whose D = 1 level is not the higher one. The noise spectrum may be left out
for a noiseless model, and the tone response for DC runs only.

| key | meaning | how it is measured | ideal.json |
|---|---|---|---|
| period | clock period T | bench clock | 976.5625 ns |
| vcm | common-mode reference | bench source | 1.1 V |
| amplifier.a0 to a3 | DC transfer from the bridge to VA | DC sweep of the bridge difference over ±30 mV with int1 as load and a VCM network of its own, VA taken against the VCM source, cubic fit | 0, 10, 0, 0 |
| tone.amplitude, tone.frequency, tone.cosine, tone.sine | the amplifier's response to the tone: its input and the terms c0 to c10 and s1 to s10 of VA | the amp_tone deck (the amplifier on the bridge's Thevenin equivalent with the tone, int1 as load, 0.2 us steps), VA against the VCM source over the last whole period after 1 ms, drift across the period taken out (kitad/tone.py) | 12.5 mV, 200 Hz, s1 = 0.125 V, the rest 0 |
| noise.frequency, noise.density | input-referred spectrum at the bridge (V/sqrt(Hz), one-sided) | the noise bench's .noise of amplifier and int1, run from 1 Hz to 1 MHz | absent |
| int1.cap, int2.cap | capacitance at Z | imaginary part of the AC current into the source that holds Z at VCM, at 10 kHz, with the next stage as load | 312 pF, 13 pF |
| int1.current, int2.current | Z current against w at D = 0 and D = 1, coefficients c0 to c3 | Z held at VCM, Y3 swept over VCM ± 0.25 V (the bridge's ±25 mV at VA) with the real DAC holding Y2, cubic fit | c1 = 40 uS and 3.33 uS |
| int1.loss, int2.loss | residual conductance g | slope of the Z current against the held Z level over VCM ± 0.1 V, mean of the two DAC states | 0 |
| int1.low, int1.high, int2.low, int2.high | output range | set to -0.9 V and 1.9 V, far outside the swing, so they act only on overload | -0.9 V, 1.9 V |
| int1.edge_rise, int1.edge_fall | equivalent delay p0, p1, p2 against VA | the dac_edge deck (int1 with the amplifier, the real DAC, latch and inverters, a decision that flips every period) at -20, 0 and +20 mV, delays from kitad/edge.py, quadratic through the three mean delays | 0 |
| int2.edge_rise, int2.edge_fall | as above against x1 | the same runs with int2's Z held by a sense source; x1 stays at VCM there, so only p0 is taken | 0 |
| comparator.offset | decision threshold on int2 | the comparator with the DAC as load, clocked on a ramp of 20 uV a period through 1 kOhm, input at the first decision of 1 | 0 |
| dac.int1, dac.int2 | Y2 levels at D = 0 and D = 1 | operating point of the DAC held in each state under its integrators, against the VCM source | ±0.35 V, ±0.0875 V |

Voltages are taken against the VCM source (1.1 V), not the VCM node, because int1 integrates VA
against the DAC levels, which come from their own sources. The amplifier's X and Z currents
return through VCM's 50 Ohm and move the node, and VA with it, by about 5 mV at +20 mV. That is
2.4 % of gain (a1 of 10.22 against 9.98 at tt) that the node-referred transfer did not show. Before this change the model's 300-cycle
means at ±20 mV sat 4 to 6 counts inside the transistors' (0.013 to 0.02 apart).

The block benches are benches/model_blocks.sp and benches/model_comparator.sp, with the noise and
dac_edge decks of the rows run again with the changes that kitad/characterise.py names. It runs
them through the sign-off header and cells of its corner, so int1 is the extracted netlist there.

With ideal.json, tau1 = R1 C1 = 7.8 us (7.99 T) and tau2 = 3.9 us (3.99 T).

## Running it

```
python3 -m kitad.model --params model/ideal.json --dc 0.02 --cycles 320 --out build/model/p20
python3 -m kitad.model --params model/ideal.json --tone 0.0125 200 --cycles 204800 --bits build/ideal.bits
python3 -m kitad.sndr build/ideal.bits
```

`--noise-seed S` adds the noise of the file's spectrum. Without a seed the run is noiseless even if
the file holds a spectrum, and a seed with no spectrum is an error. The command prints the number of
cycles, the bitstream mean and the extremes of both integrators at the period ends, and exits
non-zero on a bad file, a compile or run error, a missing bit or a value other than 0 or 1. The run
folder (a temporary one unless `--out` is given) holds model.txt, the setup that the model reads
line by line with each name checked, noise.txt, bits.txt and the vvp log. From Python, `kitad.model.run(params, cycles, vin=...)`
or `tone=(amplitude, frequency)` returns the bits as an array of 0 and 1.

`make model` runs the quantisation-only SNDR of ideal.json.

## Noise sequence

kitad/noise_sequence.py turns the (frequency, density) table into one sample a clock period. A
record of white Gaussian noise from numpy's default generator with the given seed is shaped in the
frequency domain by sqrt(S(f) fs / 2), with the density interpolated log-log. Below the table's
lowest frequency the slope of its lowest decade is continued, since the .noise of these circuits is
flicker there, and above the highest the last density is held. DC is set to zero. The record is at
least 2^20 samples long, so it resolves 1 Hz at 1.024 MHz, and shorter runs take its first samples.
A 320-cycle run therefore sees the same noise as the start of a 204,800-cycle run with the same seed.

The tests shape a table of 40 nV/sqrt(Hz) with a 200 Hz flicker corner (2.44 uV from 1 Hz to 2 kHz)
and check, averaged over eight seeds, that the rms from 1 Hz to 2 kHz and in the bands 100 Hz to
1 kHz and 1 to 2 kHz is within 3 % of the table's integral, and 10 to 100 Hz within 7 %.

## SNDR

kitad/sndr.py maps the bits to ±1 and takes the last 204,800 of them through a periodic 4-term
Blackman-Harris window. A coherent tone then falls in exactly seven bins, so for the 200 Hz tone
(bin 40) bins 37 to 43 are the signal, bins 0 to 3 are DC, and noise and distortion are bins 4 to 400
(2 kHz) without the signal's. Noise under the excluded bins is not counted, which reads about
0.1 dB high for white noise. The function also returns the tone's in-phase amplitude as a fraction
of full scale, signed against sin(2 pi f t) from the first bit, so a tone that comes out inverted
shows as a negative amplitude.

The tests run an ideal second-order modulator written in the test. With white input noise that
dominates, the SNDR lands within 0.5 dB of the closed-form figure (tone power over the noise in the
390 counted bins), and a third harmonic at -40 dBc reads 40.0 dB.

## Results

Every figure below comes from the model (Icarus Verilog 13.0, one core), with the commands above.

| input | cycles | result | run time |
|---|---|---|---|
| +20 mV, ideal.json | 320 | mean of the last 300: +0.5667 (ideal +0.5714) | 0.4 s |
| -20 mV, ideal.json | 320 | -0.5667 | 0.4 s |
| 12.5 mV at 200 Hz, ideal.json | 204,800 | SNDR 95.98 dB (quantisation only), amplitude 0.357142 | 59 s with the cubic amplifier, 203 s with the tone response and a CI run beside it |

The architecture's Modulator section expects an in-band quantisation SNR of 96.6 to 99.2 dB from an
ideal loop over ±20 % of tau. Our 95.98 dB is below that range because a quantisation-only figure of
a 1-bit loop depends on the tone's starting phase. The same loop integrated in closed form in
Python (as in the tests, not kept) gives 95.97 dB at phase 0 and 96.05, 97.10, 97.47 and 97.74 dB with
the tone started 0.5, 1, 2 and 3 rad later. Scaling both taus by 0.8 and 1.2 gives 98.17 and 94.51 dB
at phase 0, because the loop filter's zero at 1/(b2 tau1) moves with tau1.

### At the corners

The model_sndr bench characterises the blocks at its corner and runs the tone twice, with the
corner's noise (seed 20261225) and without. The agreement bench runs the transistor channel and
the model from the same start. The figures are from the CI run of commit 9eb02fe, int1 extracted.
No row asks for the SNDR at tt, and it was not run there; the tt gain and taus come from the
agreement bench's block runs.

| corner | amplifier gain (DC) | amplifier harmonics at the tone | tau1, tau2 (periods) | sndr_db | without noise | agreement mean_diff |
|---|---|---|---|---|---|---|
| tt | 10.2217 | -65.26 dB | 8.02, 3.99 | not run | not run | 0 |
| slow_cold | 10.2036 | -67.65 dB | 9.60, 4.77 | 66.93 | 68.04 | 0.0067 |
| fast_hot | 10.2387 | -61.81 dB | 6.61, 3.29 | 61.11 | 61.35 | 0.0067 |

The noiseless figures lie within half a dB of the amplifier's harmonics alone, so at both corners
they set the SNDR. With the amplifier's DC transfer in place of its tone response, the same model
had given 73.00 and 73.87 dB without noise (CI run of e10fbbe).

### Sub-step check

Halving the sub-steps changes nothing in the 300-cycle means: at ±20 mV with ideal.json and with
the hand-written corner-like case in tests/cases/model (every term non-zero, with and without its
noise), 8, 16, 32 and 64 sub-steps gave the same bits over 320 cycles. The SNDR runs are below.

| parameters | sub-steps | SNDR | run time |
|---|---|---|---|
| ideal.json | 8 | 96.27 dB | 17 s |
| ideal.json | 16 | 95.82 dB | 30 s |
| ideal.json | 32 | 95.98 dB | 59 s |
| ideal.json | 64 | 96.07 dB | 113 s |
| corner-like, noise seed 1 | 8 | 63.08 dB | 19 s |
| corner-like, noise seed 1 | 16 | 62.99 dB | 34 s |
| corner-like, noise seed 1 | 32 | 63.03 dB | 59 s |

The differences between the ideal runs are mostly the loop's own sensitivity: any rounding change
moves the bits after a few thousand cycles (the 8, 16 and 64 sub-step runs leave the 32 sub-step
bits at cycles 4549, 13145 and 14509), and the result then scatters like the phase sweep above. We
use 32 sub-steps, at which halving moves the ideal SNDR by 0.16 dB and the corner-like one by
0.04 dB.

## Run time

The tone response costs about two thirds more again, because ten harmonics are evaluated at every
sub-step: 35 s for 40,960 cycles against 21 s for a DC input (ideal.json, one core).

The first version took 100 s for the 204,800-cycle run. Most of it went into automatic functions,
which Icarus allocates on every call, and into evaluating each integrator's current twice a
sub-step. The modules now use static functions and tasks (no module calls itself) and carry the
current at the end of each sub-step over to the next, which brought the run to 59 s with the same
bits.
