# Comparator

## SR latch on the StrongARM outputs

The first cut had a NOR latch straight on the StrongARM outputs. During evaluation the losing output
rises to 1.3 V at 10 mV and 1.45 V at 0.5 mV before the cross-coupled NMOS pull it back, which is
close to the NOR threshold. The latch state also changed the load on the two outputs, and at 0.5 mV
the decision after a 0 came out as a 1. We now buffer each output with an inverter that switches
high (NMOS 0.3/1 um, PMOS 1.2/0.45 um) and hold the decision in a NAND latch. The load on the
StrongARM no longer depends on the previous decision, and the ramp bench shows no hysteresis at its
0.1 mV step.

## Kickback with unequal source impedance

When the tail turns on, the input pair kicks its gates. With INP on 13 pF behind 10 kOhm and INN on
the 100 nF reference, the trip point moves to INP - INN = -0.25 mV at typical, with one 0.1 mV ramp
step between the up and down crossings. The previous cell, with an 8 um pair against today's 2 um,
moved it to -1.0 mV. With both inputs behind the same impedance it is 0 within the 0.05 mV resolution and
shows no hysteresis. The channel will see the first case.

## Simulation cost of the edges

The channel transient spent most of its timepoints in the comparator. In a 20-cycle channel
run at typical the previous cell took 228 accepted timepoints per clock cycle, 108 of them in the
20 ns after the rising CLK edge and 67 around the falling edge, with 20369 Newton iterations
in all. We found that with reltol 1e-4 each rail-to-rail node edge costs about 12 to 15
accepted points whatever its speed, because the truncation-error limit scales with the edge.
On a bench of the comparator alone, slower devices, a weaker clock inverter and longer reset
devices each moved the count by less than 2 %, three times the wire loads raised it by 10 %, and
a fifth of them lowered it by 11 %. Only removing or overlapping switching stages helps. The cell now uses devices near minimum
size and replaces the down-shifter (a ratioed latch of hv pull-downs and lv PMOS with an lv
inverter) by one hv inverter on DVDD, driven from qb beside the D driver. The same run now takes
185 points per cycle (83 after the rising edge, 49 at the falling one) and 16657 iterations,
with D 3.0 ns after CLK and no decision error at ±0.5 mV. Scaled to 320 cycles that is still above
the 4 CPU minute budget, and getting there needs fewer stages in series, not softer ones.

## NOR latch without buffers

To save a stage we tried a NOR latch straight on the StrongARM outputs again, with the small
devices of the new cell. At ±0.5 mV the decisions simply alternated, so the state-dependent load still
dominates, and we kept the buffers with the NAND latch. Leaving out the resets of p1 and p2
saved only 2 to 3 % of the points, and with the NOR latch it stopped a channel run with a
timestep too small during reset, so the p nodes keep their resets.
