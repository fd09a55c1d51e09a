# kitad datasheet

kitad is a readout channel for a resistive pressure or strain bridge on IHP SG13G2. It takes the
bridge's ±25 mV, amplifies it by 10 in a single-DDCC instrumentation amplifier and converts it in
a second-order continuous-time delta-sigma modulator clocked at 1.024 MHz. Both integrators of the
modulator are single DDCCs as well, made lossless by their own Y1 feedback, with grounded rppd
resistors and a grounded cap_cmim capacitor. A StrongARM comparator decides on the rising CLK
edge, a transmission-gate DAC feeds the decision back to both integrators, and the bitstream
leaves at DVDD level for a sinc3 decimator by 256, which gives 4 kS/s words from a 2 kHz
band. All analog devices are sg13_hv MOS on one 3.0 to 3.6 V supply.

```
 VEXC                    REFP, REFN (int1), ladder taps 3/8 and 5/8 (int2)         CLK
  |                                      |                                           |
+--------+ INP +-----------+ VA +--------+----+  x1  +-------------+  x2  +-----------+
| bridge |---->| amplifier |--->| int1  Y3 Y2 |----->| int2  Y3 Y2 |----->| StrongARM |--+-> DOUT
| 4 x 5k | INN | ddcc_amp  |    | ddcc_int1   |      | ddcc_int    |      | SR latch  |  |  (DVDD level)
+--------+---->| R1a, R2a  |    | R1, R2, C1  |      | R1, R2, C2  |      +-----------+  |
               +-----^-----+    +------^------+      +------^------+                     |
                     |                 | Y2                 | Y2     +-----------+       |
IBIAS -> bias -------+ IB_AMP          +--------------------+--------| DAC (TG)  |<------+ D, DB
         IB_INT1, IB_INT2                                            +-----------+
```

The bridge outputs land on one PMOS pair of the amplifier's DDCC (Y3 and Y2), and the X terminal
closes the second pair with Y1. Z is tied back to Y1, so the gain R2a/(R1a - R2a) = 10 comes from
a positive loop of gain 0.91 around 11 and 10 equal units of 0.5 kOhm. Each integrator has X
through R1 to VCM and Z on R2 and C to VCM, with Z tied to Y1. With R1 = R2 the Y1 loop cancels
the loss of R2 and puts the integrator's pole at DC. The amplifier output drives int1's Y3, and
the DAC level drives each integrator's Y2.

## Pins

| pin | level | use |
|---|---|---|
| AVDD, AVSS | 3.0 to 3.6 V | analog supply |
| DVDD | 1.08 to 1.32 V | supply of the DOUT and DCLK down-shifters, shared with the decimator |
| INP, INN | about AVDD/2 | bridge outputs, ±25 mV |
| VCM | 1.1 V from 50 Ohm, 100 nF off chip | common-mode reference. It takes back the amplifier's signal current at DC: it sinks up to 117 uA at +25 mV and sources up to 115 uA at -25 mV (ff, 3.3 V, 27 C, supply bench of the CI run below). The gain and the transfer below hold with the benches' 50 Ohm source |
| REFP, REFN | 1.45 V, 0.75 V | DAC references, 100 nF off chip |
| IBIAS | 5 uA into the pin | bias current |
| CLK | 0 to AVDD, 1.024 MHz | modulator clock, decision on the rising edge |
| DOUT | 0 to DVDD | bitstream, 1 when the bridge input is positive, valid from a few ns after the rising CLK edge until the next one |
| DCLK | 0 to DVDD | decimator clock, CLK through an hv inverter on DVDD like DOUT's, so DCLK rises when CLK falls |

The sinc3 decimator (rtl/sinc3_decimator.sv) runs on DVDD from DCLK and registers DOUT on DCLK's
rising edge, half a period after the comparator decides. Its ports are:

| port | direction | width | use |
|---|---|---|---|
| clk | in | 1 | DCLK, 1.024 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released through two synchronising registers |
| din | in | 1 | DOUT |
| word | out | 25 | sinc3 of DOUT by 256, offset binary: 2^23 (1 + v / 35 mV) for a settled input v |
| valid | out | 1 | high for one DCLK cycle after each new word (4 kS/s) |

## Operating conditions

| item | value |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| IBIAS | 5 uA |
| VCM | 1.1 V from a source of 50 Ohm, as on the benches, sinking up to 117 uA and sourcing up to 115 uA at DC over ±25 mV. A source of higher impedance, such as a resistive divider, lets VCM move with the signal, and int1 reads that move against its absolute DAC levels as input, so the gain and transfer below no longer hold |
| REFP, REFN | 1.45 V, 0.75 V |
| CLK | 1.024 MHz |
| bridge | 4 arms of 5 kOhm |
| signal range | ±25 mV |
| full scale | ±35 mV |

Beyond full scale the hold re-arms and lets go in turn, and the bitstream mean falls back inside
the range, so an overload or an open bridge arm reads like a valid input, and a full-scale reading
cannot be used to detect such a fault.

## Performance

Every figure below comes from the CI run of `make test` on a clean clone of commit 9eb02fe on
2026-12-26. In that run int1 (ddcc_int1 with R1, R2 and C1) was simulated from its extracted
layout and every other block from its schematic, with the leaf cells netlisted from xschem with
estimated wire loads. The noise figure is a .noise estimate on the same netlists, since ngspice has
no periodic noise analysis and its devices are silent in a transient. The SNDR comes from the
real-number model, whose parameters the same run took at each corner from block benches on the
same netlists, the amplifier's response to the tone among them, with noise shaped from that corner's .noise spectrum. Each row gives the worst value
over the corners of its run, with its corner, against the specification's limit (or the project's
own limit where marked).

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| offset, mean ± 3 sigma of 30 samples | ±4.5 mV | -0.81 to +0.72 mV | tt | schematic, int1 extracted, DC | met |
| CMRR at 50 Hz, worst of 30 samples | ≥ 66 dB (stretch 75) | 105.6 dB | tt | schematic, int1 extracted, AC | met, stretch met |
| int1 DC gain | ≥ 40 dB | 60.05 dB | fast_hot | schematic, int1 extracted, AC | met |
| int2 DC gain | ≥ 40 dB | 62.4 dB | fast_hot | schematic, int1 extracted, AC | met |
| int1 pole over unity-gain frequency | ≤ 0.01 | 0.00099 | fast_hot | schematic, int1 extracted, AC | met |
| int2 pole over unity-gain frequency | ≤ 0.01 | 0.00075 | fast_hot | schematic, int1 extracted, AC | met |
| input noise, 1 Hz to 2 kHz | ≤ 2.5 uV rms | 2.24 uV rms | tt | .noise estimate, schematic, int1 extracted | met |
| SNDR, 200 Hz at 12.5 mV, OSR 256, nominal devices | ≥ 68 dB (stretch 72) | 61.11 dB (66.93 at slow_cold) | fast_hot | model with the amplifier's tone response | missed, listed |
| supply current at 3.3 V and 27 C, worst of -25, 0 and +25 mV | ≤ 0.3 mA | 0.350 mA at +25 mV | ff devices | schematic, int1 extracted, transient | missed, listed |
| transfer error of the bitstream mean | ≤ 0.06 | 0.0152 | tt | schematic, int1 extracted, transient | met |
| smaller rise of the mean (monotonic) | ≥ 0.0066 | 0.573 | slow_cold | schematic, int1 extracted, transient | met |
| X tracking error (no clip) | ≤ 50 mV | 40.0 mV | fast_hot | schematic, int1 extracted, transient | met |
| model against transistors at ±20 mV | ≤ 0.02 | 0.0067 | slow_cold, fast_hot | model against schematic, int1 extracted | met |
| amplifier step settling (Y1 loop stable) | ≤ 1 % | 0.60 % | fast_hot | schematic, int1 extracted, transient | met |
| start-up after the supply ramp | ≤ 50 us | 5.64 us | tt | schematic, int1 extracted, transient | met |
| decimator against the Python reference | no mismatch in ≥ 64 words | 0 in 88 words | | RTL in Icarus | met |
| decimator outputs unknown after reset | 0 | 0 | | RTL in Icarus | met |
| decimator route violations | 0 | 0 | | stock OpenROAD flow | met |
| decimator setup and hold slack, 5 % derate | ≥ 0 ns | 454.16 and 0.287 ns (slow), 456.54 and 0.121 ns (fast) | | stock OpenROAD flow | met |
| DAC edge error, second difference (project) | within ±8 uV | 5.83 uV | fast_hot | schematic, int1 extracted, transient | met |
| amplifier harmonics 2 to 10 at the tone (project) | ≤ -74 dB | -61.81 dB | fast_hot | schematic, int1 extracted as load, transient | missed, listed |
| recovery from a rail (project) | ≤ 50 us | 18.2 us | slow_cold | schematic, int1 extracted, transient | met |
| int1 DC gain of the drawn cell alone | ≥ 40 dB | 60.05 dB | fast_hot | extracted layout | met |

At tt the transistor channel's 300-cycle bitstream means are -0.5800, 0.0000 and +0.5867 at -20, 0
and +20 mV, against -0.5714, 0 and +0.5714 for a full scale of 35 mV. DOUT settles 487.22 ns before
DCLK rises and holds 487.49 ns after it (channel bench, tt).

The SNDR row is judged on nominal devices, and the channel misses it. For the tone the model takes
the amplifier's own response from the amp_tone bench at each corner (the amplifier on the bridge,
int1 as its load), whose harmonics 2 to 10 read -61.81, -65.26 and -67.65 dB at fast_hot, tt and
slow_cold. At each zero crossing of the output current the class AB X and Z stage hands the current
over between its PMOS and NMOS devices, and the charge of that gate swing reaches the input pairs
as an error. The model run without noise gives 61.35 dB at fast_hot and 68.04 dB at slow_cold, so
the amplifier's harmonics, not the noise, set the figure. With the amplifier's mismatch the PMOS and
NMOS halves of the class AB stage copy the X current with different gain, the Y1 loop multiplies
the difference by 11, and in a mismatch run of the amplifier's transfer at slow_cold the SNDR fell
below 68 dB in most samples. With the nominal parameters of model/ideal.json, quantisation alone
gives 95.98 dB (`make model` on the model of commit 9eb02fe).

The supply current is 0.350, 0.340 and 0.329 mA at +25 mV with ff, tt and ss devices (3.3 V,
27 C), 0.246 mA at 0 mV and 0.233 mA at -25 mV (ff). At a positive input the class AB X and Z
sources take the signal current of R1a and R2a from AVDD, and it leaves through VCM. The design
notes on the amplifier record the attempts at both repairs and why none of them held every other
row.

In the same run int1's layout passed LVS and the kit's DRC deck except MIM.gR, the kit's
recommended MIM area for a whole chip, which int1's C1 alone exceeds. That rule stays open, and so
does the CPU time of a 320-cycle channel transient (443 to 529 s against 4 minutes); both are in
signoff/pending with their reasons.

## Curves

![Model output spectra](plots/spectrum.png)

The bitstream spectra of the model at slow_cold and fast_hot for the 12.5 mV, 200 Hz tone, 204,800
cycles with a 4-term Blackman-Harris window (CI run of 9eb02fe). The harmonics of the 200 Hz tone
are the amplifier's. The band edge is at 2 kHz.

![Transfer](plots/transfer.png)

The model's bitstream mean over 4032 cycles against the bridge input, with each corner's
parameters, and the transistor channel's 300-cycle means at -20, 0 and +20 mV at the three
corners (same run). The lower panel is the error against v/35 mV.

![Noise density](plots/noise_density.png)

Input-referred noise density of the amplifier and int1 at the bridge, from the .noise runs that
the model's noise is shaped from (same run).

![Start-up at tt](plots/startup_tt.png)

The supply ramp at tt (same run). The integrators are held at VCM until the hold lets go, and VA
shows the kick of each DAC edge through int1's input pair.

![Recovery at tt](plots/recovery_tt.png)

Recovery at tt from int1's Z at its upper rail, 0 mV at the bridge (same run). The hold re-arms,
releases both integrators at VCM, and the loop converts again.

![Channel at tt, +20 mV](plots/channel_tt_p20.png)

The channel at tt with +20 mV at the bridge (same run).

![int1 layout](plots/int1_layout.png)

int1 as drawn by layout/int1.tcl at commit fb146af, 741 by 1149 um (the drawing has not changed
since).

## Changes from the published circuit

The topology is the single-DDCC instrumentation amplifier and lossless integrator of Yuce, "Novel
instrumentation amplifier and integrator circuits using single DDCC and only grounded passive
elements" (sections 2 and 3). Three things had to change to make it a bridge readout on SG13G2.

**Single supply and mid-rail inputs.** The published DDCC runs from ±0.75 V on a 0.13 um bulk
process with every bulk on its source (section 4). Here it runs from one 3.0 to 3.6 V supply on
sg13_hv MOS. The bridge common mode sits at AVDD/2 and the integrators work around VCM = 1.1 V,
so both pairs are PMOS, each in its own N-well tied to its tail, which keeps the bulk on the
common source as in the paper. We put both bridge inputs on one pair (Y3 and Y2) and Y1 with X on
the other, so CMRR rests on one tail's impedance instead of the match of two pairs, which is the
published circuit's limit (section 2, eq. 6). The worst of 30 mismatch samples gives 105.6 dB (CI run of 9eb02fe, schematic with int1 extracted).
Every well that moves with a signal carries its junction capacitance in the schematic.

**Higher Z-terminal resistance.** The integrator is lossless when R2 || Rz = R1 + Rx (section 3,
after eq. 20). The published cell has Rx = 155 Ohm and Rz = 67 kOhm, and its integrator meets the
condition with R1 = 1 kOhm and R2 set to 1058.1 Ohm (section 4), a value that holds for one
process point only. Our R1 and R2 are equal units (25 kOhm in int1, 300 kOhm in int2, set by noise
and by the clock), and nothing is trimmed, so R2/Rz and Rx/R1 must both stay a small fraction of
a percent at every corner. We cascode the X and Z branches alike (MPC and MNC in each), so Z has a
high output resistance, the X branch's own conductance is repeated in Z and cancels, and
alpha = Iz/Ix stays at 1. Rx is set by the X loop's gain, so in int1 the mirror is cascoded on
both sides to keep that gain with R1 at 25 kOhm. The integrators bench of the CI run of 9eb02fe
reads Rx/R1 of 0.062, 0.050 and 0.098 % at tt, slow_cold and fast_hot (int1 extracted), and the
net loss leaves int1 at 60.05 dB and int2 at 62.4 dB at their worst corner.

**Input-pair area for offset and noise.** The published pair devices are 39/1.04 um (Table 1).
The amplifier's pairs are 4000/10 um (40,000 um2 a device) on 25 uA tails, int1's are 400/1 um
(400 um2) on 25 uA tails with 25 kOhm of degeneration a side, and int2's are 20/2 um with six
50 kOhm units a side, because int2's errors are divided by int1's gain. In the CI run of 9eb02fe
the offset reads -0.81 to +0.72 mV (mean ± 3 sigma of 30 samples, tt) and the input noise 2.24 uV
rms, of which the amplifier pairs give 0.79 uV and int1's pairs 0.48 uV (.noise, int1
extracted). The largest share, 1.49 uV, comes from int1's output devices, whose noise reaches the
input through R1.

## Leaf cells

Each picture is xschem's own drawing of the cell's schematic, written by
doc/schematics/render.py (`make schematic-plots`). The schematics themselves are generated by the
script beside each one in xschem/, which places every device by hand and keeps the reason for its
size beside it.

### ddcc_amp

![ddcc_amp](schematics/ddcc_amp.png)

The signal pair (MPY2, MPY3) and the loop pair (MPX, MPY1) share the NMOS mirror, and MNCG folds
the mirror output m into gate_p. The floating pair (MPF, MNF) between gate_p and n sets the class
AB idle of the X and Z branches at IB/2, and the bias network on the left copies IB into the
stacks, cascode gates and quiet currents.

### ddcc_int1

![ddcc_int1](schematics/ddcc_int1.png)

The same DDCC with 400/1 um pairs degenerated by two 12.5 kOhm units a side and bypassed by CS, a
mirror cascoded on both sides, and CF between n and gate_p so that the PMOS sources follow the
0.7 V X step. The tails are pins so that the level above can hang each pair well's junction on
them.

### ddcc_int

![ddcc_int](schematics/ddcc_int.png)

int2's DDCC, with 20/2 um pairs over six 50 kOhm units in the pair's own well and a degenerated,
bypassed mirror. Its class AB branches idle at 4 IB.

### comparator

![comparator](schematics/comparator.png)

A PMOS-input StrongARM evaluates while clkb is low and resets through the long MRST devices.
Inverters that switch high turn its outputs into setb and resetb for the NAND latch, whose q and
qb drive the DAC gates through hv inverters and DOUT through an hv inverter on DVDD. DB's driver
has a long, narrow PMOS, so a falling Y2 edge comes about 1.2 ns after a rising one would, which
evens out int1's edge charge between the two directions.

### dac

![dac](schematics/dac.png)

Transmission gates put REFP or REFN on int1's Y2 (Y2A) and the 5/8 or 3/8 tap of an 8 x 25 kOhm
ladder on int2's Y2 (Y2B). The NMOS of each gate carries REFN alone, so it is sized for equal
settling both ways.

### clock_shifter

![clock_shifter](schematics/clock_shifter.png)

One hv inverter on DVDD, the same stage as DOUT's, turns the filtered CLK into DCLK for the
decimator. Its schematic is drawn by hand.

### bias

![bias](schematics/bias.png)

IBIAS runs through a cascode diode over the mirror diode, and cascoded sinks of 5, 3 and 4 uA
deliver IB_AMP, IB_INT1 and IB_INT2.

### por

![por](schematics/por.png)

MNH1 and MNH2 hold Z1 and Z2 at VCM until VCM has passed an NMOS threshold and the 1.5 MOhm by
10 pF delay has run out. The window detectors below discharge the timer when either Z leaves its
window, so the hold is re-armed after an overload or a brown-out.
