# DAC

## Unequal edges at Y2A

With the REFN gate's NMOS at 2 um, the falling edge of Y2A settled more slowly than the rising one
(1% in 3.0 ns against 2.5 ns from the CLK edge, equivalent delay 1.87 ns against 1.72 ns). The REFP
gate has both devices on, but at REFN the PMOS is off and the NMOS alone carries the edge. We widened
that NMOS to 3 um. Both edges now settle to 1% in 2.5 ns, and the equivalent delays differ by
0.03 ns.

## Ladder unit length

A 0.5 um by 49 um rppd unit gave 24.5 kOhm in the ladder, not the 25 kOhm of the symbol's formula,
and the ladder drew 3.57 uA. At 50 um it draws 3.50 uA at typical.
