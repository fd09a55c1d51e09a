Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and an ideal loop model, with no circuit simulation. A second reading of the plan
added cases S1 to S3. Each finding is kept below with the case that showed it, what was done, and
the run that covers it. Where that run is not built yet, the row says so and the item stands in the
sign-off pending list.

Rows R11 to R21 come from a second review, of the built channel and its first CI run. Their
figures are from the schematic at the corners named, in the CI run that the README's table quotes
unless the row names another run. Rows T1 to T3 come from a later review of the signed
channel against what its transistors do at the edges of the range and over time.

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
   * - R11
     - After each 0.7 V step on Y2, int1's X lagged by 27 to 29 ns, and the rise-to-fall residue of
       the edges moved with VA (+2.1, +1.0 and -0.1 ns at -20, 0 and +20 mV). Weighted by the loop's
       transition density, the common part alone gave an input-referred second difference near -23
       uV.
     - degrades SNDR margin
     - The dac_edge bench drives int1 with the real DAC, comparator, latch and inverters at three VA
       levels and prints r(v), e(v) and their second difference, a row of the project's own
       configuration at 8 uV. Shaped DAC edges, a capacitor from Y2 to the signal tail, and int1's X
       stage were tried, and the residue's change with VA stayed near 1.8 ns. The comparator's DB
       driver now rises slowly, which delays every falling Y2 edge by about 1.2 ns and takes that
       much of the mean residue out. The row is met at every corner with int1 extracted (5.8 uV
       at worst, CI run of e10fbbe), and the model's SNDR gained 2.5 to 4.1 dB. See the notes on
       ddcc_int1.
     - dac_edge row at every corner, and the model_sndr bench, whose parameters take each edge's
       equivalent delay
   * - R12
     - The pair wells tied to their tails carry a junction to the substrate that neither the wire
       loads nor the extraction held.
     - blocks no_clip on silicon
     - Every pair well that moves with a signal (both pairs of each DDCC and the comparator's pair)
       carries its junction as a capacitor at its reverse bias, from the kit's ddnwpsub figures per
       area, edge and corner. The kit's isolbox had stopped transient runs.
     - channel, dac_edge, integrators and startup rows at every corner
   * - R13
     - From an integrator at a rail the loop took 85 to 90 us to resume, and nothing re-armed the
       start-up hold.
     - degrades margin (reliability)
     - The por cell watches x1 and x2 with out-of-window detectors and re-arms the hold, which
       returns both to VCM.
     - recovery bench (four cases, either integrator at either rail), a row of the project's own
       configuration at 50 us
   * - R14
     - The pending list said that the SNDR row waited for the model, though the noise alone capped
       the tone near 57.7 dB.
     - cosmetic (truth of the list)
     - The sndr reason names the measured noise and the ceiling it allows.
     - signoff/pending
   * - R15
     - The integrators bench printed Z at exactly 1.1000 V because the hold forced it, so a failed
       input search could not show.
     - cosmetic
     - The bench prints the current left in the hold after its search beside the Z level.
     - integrators bench (int1_held_na, int2_held_na)
   * - R16
     - int1's output devices gave 9.62 uV, and more area or degeneration would load or starve the X
       loop.
     - blocks noise
     - int1 has its own cell with R1 = R2 = 25 kOhm and C1 = 312 pF, 352 um2 NMOS drivers,
       degenerated PMOS sources and tails of 25 uA a pair. The X step then needed a higher output
       idle, so the group reads 1.49 uV against 1.1.
     - noise bench shares, startup and channel rows, dac_edge
   * - R17
     - Rx does not fall with R1, so R1 = 25 kOhm would have raised int1's loss fourfold.
     - blocks int1_gain and int1_pole
     - Both sides of int1's mirror are cascoded, so n sees the cascode's output resistance. Rx/R1
       reads 0.050 to 0.098 % against the 0.2 % line.
     - integrators bench (int1_rx_pct, int2_rx_pct) at every corner
   * - R18
     - The mirror's referred noise does not follow tail current, and area or drop alone has a cost
       at p or at the X-side pair device.
     - blocks noise
     - The mirror is 720 um2 a side over 0.27 V of drop with a bypassed foot and a cascode. It gives
       0.75 uV against its 0.6 uV line, paid for by other groups. Its p pole and the X-side device's
       floor were not shown in a block bench at this stage.
     - noise bench shares; the block bench for the p pole is not built
   * - R19
     - The amplifier's pairs had a floor near 1.05 uV at their area.
     - degrades margin
     - Pairs of 40000 um2 a device at 12.5 uA, paid for by a class AB X and Z stage.
     - noise bench shares (0.79 uV), ia_step and idd rows
   * - R20
     - The 320-cycle channel transient missed its 4 CPU minutes at slow_cold, and trtol = 12 was
       never compared with the default.
     - degrades CI time
     - The pivot tolerance is 1e-16, which removes the extra factorisation time at slow_cold, and
       trtol 12 was compared with the default at tt (means equal, x_track_mv within 0.4 mV). A
       transient still takes 254 to 315 s of CPU in the last CI run, so the budget stays in the
       pending list.
     - channel bench logs in CI, and the comparison in the notes on the channel
   * - R21
     - The leaf schematics are a grid of devices joined by labels, so xschem shows no circuit.
     - cosmetic (style)
     - Answered in the datasheet stage, which is not built yet.
     - datasheet figures (not built yet)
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
   * - L1
     - Drawn, int1 holds 256,456 um2 of MIM, over the 174,800 um2 a chip that the kit recommends
       (MIM.gR). C1's 40 units alone are 207,360 um2.
     - blocks int1 DRC in the kit's deck (recommended rules)
     - Open. C1 shrinks only with R1 and R2 rising in proportion, and R1 refers int1's output
       devices and mirror to the bridge, so the noise row loses its margin first (int1 layout
       notes).
     - int1 DRC; listed in signoff/pending
   * - L2
     - Magic writes every finger as its own device, so the extracted int1 has about 520 MOS
       against 43 in the schematic, and the channel transient, already over its CPU budget,
       slows further.
     - CI time
     - The fingers of each device are joined into one instance with ng, as the schematic writes
       it, with junction areas summed and the wiring capacitance unchanged; LVS still compares
       Magic's own extraction of the layout.
     - layout/merge_fingers.py; int1's pex check holds the joined netlist to the schematic
   * - L3
     - Extracted, int1's DAC-edge residue rises by about 2 ns and the dac_edge curvature changes
       sign (-18.7 to -39.9 uV at the three corners over the CI runs of c5200e9 and fb146af, against
       +11 uV on the schematic at tt).
     - dac_edge, already open
     - Reruns with one group of nets' wiring taken out show the pair sources matter most (their
       drain coupling through the 40-finger devices), then the tails and n and p. The S/D
       columns now stay on Metal1 over the channel and each port's lane ends at its net. The
       gate-to-well capacitance that Magic's IHP extraction adds under every FET was taken out
       in one run and does not move the figure. The skewed DAC drive of R11 then met the row.
     - dac_edge bench; ddcc_int1 notes
   * - T1
     - The model used the amplifier's DC transfer. Its class AB hand-over gives -61.8 dB of
       harmonics at the tone (fast_hot).
     - blocks SNDR
     - Model takes the tone response. Open after four attempts (amplifier notes).
     - amp_tone, model_sndr
   * - T2
     - Supply ran at 0 mV only. At +25 mV the class AB sources draw R1a's and R2a's current from
       AVDD: 0.340 mA.
     - blocks idd
     - Worst of -25, 0 and +25 mV. Open, since 1 kOhm units moved dac_edge.
     - supply bench
   * - T3
     - The datasheet left out VCM's sink and source current, the SNDR's nominal-device condition,
       and what an overload reads.
     - user misreads
     - The datasheet and README state all three.
     - datasheet
