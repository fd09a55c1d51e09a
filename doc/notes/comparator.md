# Comparator

## SR latch on the StrongARM outputs

The first cut had a NOR latch straight on the StrongARM outputs. During evaluation the losing output
rises to 1.3 V at 10 mV and 1.45 V at 0.5 mV before the cross-coupled NMOS pull it back, which is
close to the NOR threshold. The latch state also changed the load on the two outputs, and at 0.5 mV
the decision after a 0 came out as a 1. We now buffer each output with an inverter that switches
near 1.8 V (NMOS 0.5 um, PMOS 4 um) and hold the decision in a NAND latch. The load on the
StrongARM no longer depends on the previous decision, and the ramp bench shows no hysteresis at its
0.1 mV step.

## Kickback with unequal source impedance

When the tail turns on, the input pair kicks its gates. With INP on 13 pF behind 10 kOhm and INN on
the 100 nF reference, the trip point moves to INP - INN = -1.0 mV at typical. With both inputs
behind the same impedance it is 0 within the 0.05 mV resolution. The channel will see the first
case.
