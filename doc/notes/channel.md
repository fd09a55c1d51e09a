# Channel design notes

## int2 too slow to track its X terminal
In the first channel run at tt, int2's X tracking error reached 107 mV 50 to 100 ns after each
DAC edge and still 65 mV past the first tenth of the period, so x_track_mv read 65.7 mV against
50 mV. With IB_INT2 = 1 uA the degenerated pairs run on 0.67 uA tails, and the X loop of int2
settles in about 300 ns. int1 on 3 uA settled within 13 mV. We now bias int2 like int1
(IB_INT2 = 3 uA), which costs 26 uA of supply current and leaves the total under 0.3 mA.

## Supply node in the comparator's edges
The first -20 mV run stopped at 222 us with 'timestep too small' on avdd. The comparator's
edges drew their charge through the bench's 1 Ohm alone. The channel now carries 20 pF of cap_cmim
decoupling on AVDD and 5 pF on DVDD, as the chip would.
