Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and an ideal loop model, with no circuit simulation. A second reading of the plan
added cases S1 to S3. Each finding is kept below with the case that showed it, what was done, and
the run that covers it. Where that run is not built yet, the row says so and the item stands in the
sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With one DAC level pair for both integrators, x1 follows the input because int2 is lossless,
       and X1 reaches VCM + 0.89 V at 25 mV, past the X window.
     - blocks no_clip
     - int2 takes levels at a quarter of int1's from the 3/8 and 5/8 taps of an 8-unit ladder, and
       VCM is 1.1 V.
     - channel bench, x_track_mv at every corner
   * - R2
     - The first loop (one level pair, zero near fs/50) leaves only 77 to 81 dB of in-band
       quantisation SNR at the 12.5 mV tone.
     - degrades margin
     - The b2 = 0.25 loop, with its zero at 1/(2T), gives 96.6 to 99.2 dB at 20 % tau spread.
     - model_sndr (not built yet)
   * - R3
     - The noise budget left out the class A output devices, whose noise the X loop copies to Z.
       With 30 uA branches and R1a = 16.5 kOhm the total came to 3.3 uV.
     - blocks noise
     - Ru = 0.5 kOhm (R1a = 5.5 kOhm) with 65 uA branches, int1 at 100 kOhm and 78 pF.
     - noise bench, which prints the output devices' share
   * - R4
     - The loss budget left out the X branch's output conductance, which the Z copy repeats, so an
       uncascoded X stage gives 27 to 32 dB of integrator gain.
     - blocks int1 and int2 rows
     - X is cascoded like Z in ddcc_int.
     - integrators bench at every corner
   * - R5
     - A lossless integrator has no operating point inside its range, so any bench started from a
       free DC solution starts clipped and misreads means, tracking and gain.
     - blocks no_clip, agreement, integrator rows, noise
     - Channel runs start by .ic without uic (int1 at b2 times the expected amplifier output, int2
       at VCM, latch at D = 0, first clock edge at 10 ns). x_track_mv covers the 300 averaged cycles.
       Integrator benches servo Y3 to put Z at VCM before the AC run, and the noise bench holds
       int1's Z at VCM.
     - channel bench prints each integrator's Z at start and end; integrators and noise benches
       print the DC levels
   * - R6
     - A start-up figure taken from the supply current passes a dead bias and fails a live one,
       whose current pulses with the clock.
     - blocks startup
     - The figure is the time after the ramp until every DDCC tracks its X terminal within 50 mV,
       with the clock running.
     - startup bench at every corner
   * - R7
     - A class A X stage slews one way on the 0.7 V DAC step, and the rise-to-fall difference
       turns the transition density into distortion. The signal pair's common mode also flips with
       the DAC.
     - blocks sndr
     - ddcc_int has a class AB X and Z stage and degenerated pairs. Its X reaches 50 % of a 0.7 V
       Y2 step in 26.0 ns falling and 26.3 ns rising at tt (schematic, from a block bench run outside CI and not kept). The
       DAC-transition bench that gives the model its charge per transition and k comes with the
       model.
     - DAC-transition bench (not built yet)
   * - R8
     - The common mode applied in the bridge's return moves the pins by half of it, so CMRR read
       6 dB high.
     - degrades margin
     - The common-mode gain is taken against the mean of v(INP) and v(INN) at the pins.
     - cmrr bench
   * - R9
     - At REFN the PMOS of each transmission gate is off, so the two DAC edges settle differently.
     - degrades margin
     - The NMOS carries REFN, and the gates are sized for equal settling both ways.
     - DAC-transition bench (not built yet)
   * - R10
     - The plan's own SNDR terms and amplifier current were added up wrong.
     - cosmetic
     - Budgets recomputed.
     - none needed
   * - S1
     - int1's odd-order X compression (2 % at 0.6 V) leaves equal gains at REFP and REFN, so k = 0,
       yet gives -67 dBc HD3 at the 12.5 mV tone. A model without a cubic term prints 70 dB for a
       true 66 dB, and no transistor row sees it.
     - blocks sndr
     - The model must take int1's net Z current against VA over the signal range at both DAC
       levels, with quadratic and cubic terms, from a block bench at each corner.
     - model_sndr (not built yet)
   * - S2
     - A start-up run at 0 mV passes with the amplifier dead, because a dead DDCC holds X, Z and
       VA at VCM, which is the right output for 0 mV.
     - blocks startup
     - The ramp runs at +20 mV, and the channel counts as settled only once VA - VCM also stays
       within 50 mV of +200 mV.
     - startup bench, the kitad.post startup tests, and the planted fault that leaves the
       amplifier's bias pin on a mistyped net (its X still tracks within 21 mV, and only the VA
       condition catches it)
   * - S3
     - The comparator's bitstream swings to AVDD and would put 3.6 V on the 1.2 V decimator's
       thin-oxide gates.
     - blocks the decimator
     - DOUT leaves the comparator through an inverter on DVDD whose input devices are hv, so no
       thin-oxide gate sees AVDD. The decimator is to sample DOUT on the falling CLK edge, half a
       period after the decision, and to take CLK through the same kind of down-shifter.
     - channel bench reads DOUT at DVDD level; the decimator's clock stands in the pending list
