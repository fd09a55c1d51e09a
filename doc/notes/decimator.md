# sinc3 decimator

The decimator turns the modulator's 1.024 MHz bitstream into 25-bit words at 4 kS/s. It is a
sinc3 filter by 256 in the usual cascaded integrator-comb form: three integrators add up the
stream on every rising clock edge, and once every 256 edges the third integrator's value goes
through three combs into the output register. The RTL is in rtl/ (sinc3_integrator.sv,
sinc3_comb.sv and the top, sinc3_decimator.sv), and it is plain synthesisable SystemVerilog
with no initial blocks.

## Ports

| port | direction | width | use |
|---|---|---|---|
| clk | in | 1 | DCLK, 1.024 MHz, rising edge active |
| rst_n | in | 1 | asynchronous reset, active low |
| din | in | 1 | DOUT of the modulator, 1 when the bridge input is positive |
| word | out | 25 | the last filtered word, offset binary, held between strobes |
| valid | out | 1 | high for one clock cycle after each new word |

## Registers

| register | width | clocked | contents |
|---|---|---|---|
| release_sync | 2 | every edge | reset release, ones shifted in after rst_n rises |
| phase | 8 | every edge | position in the word, the strobe fires at 255 |
| integrator1..3 sum | 25 each | every edge | running sums, wrapping modulo 2^25 |
| comb1..3 delayed | 25 each | strobe | the comb's input at the previous strobe |
| word | 25 | strobe | output of the third comb |
| valid | 1 | every edge | the strobe delayed by one edge |

That is 186 flip-flops. Every register is cleared by the reset, and all but release_sync are
held cleared until two edges after rst_n rises.

## Word coding and scaling

We take DOUT as 0 or 1 and do not convert it to ±1, so the filter sees a 1-bit unsigned input
and each word is the sinc3-weighted sum of 766 input bits. The weights add up to 256^3 = 2^24,
so a word runs from 0 (all zeros) to 2^24 (all ones), which needs 25 bits unsigned. A stream
whose mean is zero as ±1 gives 2^23. To read a word as a sum of ±1 inputs, use
2 word - 2^24, which runs from -2^24 to +2^24.

With the channel's full scale of ±35 mV at the bridge, a settled word is 2^23 (1 + v / 35 mV). For
example, +20 mV gives 2^23 x 1.5714 = 13,182,098 and -20 mV gives 3,595,118, to within the
modulator's quantisation noise.

Every integrator and comb is 25 bits wide and wraps. The wrap is harmless, because the final
word is known to lie in 0 to 2^24, and modular arithmetic gives any result that fits in 25 bits
exactly (Hogenauer's rule, 1 + 3 log2 256 = 25 bits). A path one bit short would still be exact
for every word except the all-ones word 2^24, which it would return as 0. The model's tone never
reaches full scale, so the bench adds a full-scale run to catch exactly this slip (see below).

## Clocking and output phase

The decimator runs on DCLK, which comes out of a DVDD down-shifter built like DOUT's (one hv
inverter on DVDD). DCLK therefore rises when CLK falls, half a period after the comparator
decides, and DOUT has had about 480 ns to settle when it is registered. The RTL uses the rising
edge of clk only.

Counting edges from the first rising edge after rst_n rises, the first two edges pass the reset
synchroniser and the filter integrates from the third one. The combs take the third integrator
three edges late, so word m covers the bits taken up to integrated bit 256 m + 252, that is
bit 256 m + 254 of the stream counted from the first edge. The word is loaded at edge
256 m + 257 and valid is high for the cycle after it. The first three words cover a partly filled
window, as if the stream had been 0 before reset. kitad/sinc3.py computes the same words, with the
same phase, from the filter's coefficients by direct convolution.

## Reset

rst_n clears every register at once. Its release is taken through two synchronising registers,
so the rest of the logic leaves reset on a clock edge whatever the timing of rst_n. The flow
treats rst_n as a false path and times the internal reset as recovery and removal checks.

## Verification

`python3 -m kitad.decimator_bench [FOLDER]` (or `make decimator`) does both runs, in $SIGNOFF_DIR
when signoff runs it and in build/decimator otherwise:

1. It asks the real-number model for 20,480 cycles of the 12.5 mV, 200 Hz tone
   (`python3 -m kitad.model --params model/ideal.json --tone 0.0125 200 --cycles 20480 --bits FILE`),
   and appends 1024 ones and 1024 zeros so that words reach 2^24 and 0.
2. benches/decimator_tb.sv applies the 22,528 bits on the falling clock edge, as DOUT changes,
   and writes every word. Each of the 88 words must equal the reference word, and the counts
   must agree.
3. benches/decimator_reset_tb.sv starts with every register unknown and din unknown, asserts
   rst_n between two edges, releases it after three edges, runs five words of seeded random
   bits, asserts rst_n again from the running state and runs two more words. From the first
   rising edge with rst_n asserted to the end, every output bit (word and valid) is read half a
   period after each rising edge and counted if it is x or z. Seven valid strobes must be seen.

It prints `mismatches`, `words` and `unknown_outputs`. Any failed step (the model, a build, a
run, an unreadable or short file, a word count that differs) exits non-zero and prints no figure.

The planted fault tests/faults/comb_delay_every_edge.patch loads each comb's delay register on
every edge instead of on the strobe, so the combs subtract the value of one input period back.

The model was not in the project when this was written, so the bench has not run here on its
bitstream. On a stand-in second-order loop (same command line, run outside the project) it gave
88 words, 0 mismatches and 0 unknown outputs, and with the fault patch 86 mismatches in 88 words.
The decimator rows stay in the pending list until the model is in.

## Flow

flow/run.sh (or `make flow`) runs the stock OpenROAD-flow-scripts in $FLOW_HOME with
flow/config.mk, its work folder being $SIGNOFF_DIR or build/flow. It sets the settings that the
kit needs on this machine: slow and fast corners from the kit's own Liberty
(sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, which match DVDD's 1.08 to
1.32 V), a hold margin of 0.1 ns, clock tree clusters of 8 with buffers every 100 um, tracks on
the cells' 0.48 by 0.42 um grid, and fill without decaps. The repair after the clock tree is done
in flow/post_cts.tcl once the SDC has been read again with the tree in place. The flow's own
`make lvs` fails as installed and is not run.

flow/constraint.sdc clocks clk at 976.5625 ns. DOUT is launched by the falling DCLK edge with 0
to 30 ns of delay, the outputs get 20 % of the period, and every delay is derated by 5 %
(0.95 early, 1.05 late). After the flow, flow/timing.tcl times the final design with the
extracted parasitics and one corner's Liberty loaded at a time, slow and then fast.

| figure | value |
|---|---|
| route_violations | 0 |
| slow_setup_slack_ns | 454.158 |
| slow_hold_slack_ns | 0.287 |
| fast_setup_slack_ns | 456.542 |
| fast_hold_slack_ns | 0.121 |
| cells (fill excluded) | 1597, 186 of them flip-flops |
| cell area | 23,939 um2 at 40 % utilisation (die 78,271 um2) |

These come from `make flow` in a clean clone of commit a4e5dac with an empty HOME, which took
2 min 16 s of wall time and 3 min 36 s of CPU on two cores. `signoff sim signoff/kitad.toml flow
--corner tt` on the same tree gave the same figures. The CI run of commit e10fbbe, where signoff runs the same script as the
flow bench, gave them again. The worst setup path is din, which has half a
period. Register-to-register paths take under 8 ns at the slow corner and outputs under 1 ns.
The worst hold paths are the reset synchroniser's second stage and the internal reset's removal.

## Failure met on the way

The first flow run stopped in the repair after the clock tree with RSZ-0060 (maximum buffer
count reached) after inserting 321 hold buffers, with 322 endpoints still at -0.88 ns of hold
slack. The SDC had a clock uncertainty of 1 ns, and OpenSTA applies it to hold checks as well, so
every register-to-register path needed 1 ns of delay. At 976.5625 ns there is no setup reason
for it and the 5 % derate already covers the spread, so the uncertainty was removed. The repair
then found no hold violation.
