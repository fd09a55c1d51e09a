* kitad instrumentation amplifier, gain R2a/(R1a - R2a) = 10
.subckt amplifier INP INN OUT VCM IB AVDD AVSS

* Y1 = Z = OUT, Y2 = INN, Y3 = INP
xddcc OUT INN INP x OUT IB AVDD AVSS ddcc_amp

* R1a, X to VCM: 11 units of 0.5 kOhm, 5.5 kOhm
* Units are 4/7.44 um (0.5 kOhm at 260 Ohm/sq), wide for ratio matching, because
* the Y1 loop multiplies any R2a/R1a error by 11.
xr1_1 x r1_1 AVSS rppd w=4u l=7.44u b=0
xr1_2 r1_1 r1_2 AVSS rppd w=4u l=7.44u b=0
xr1_3 r1_2 r1_3 AVSS rppd w=4u l=7.44u b=0
xr1_4 r1_3 r1_4 AVSS rppd w=4u l=7.44u b=0
xr1_5 r1_4 r1_5 AVSS rppd w=4u l=7.44u b=0
xr1_6 r1_5 r1_6 AVSS rppd w=4u l=7.44u b=0
xr1_7 r1_6 r1_7 AVSS rppd w=4u l=7.44u b=0
xr1_8 r1_7 r1_8 AVSS rppd w=4u l=7.44u b=0
xr1_9 r1_8 r1_9 AVSS rppd w=4u l=7.44u b=0
xr1_10 r1_9 r1_10 AVSS rppd w=4u l=7.44u b=0
xr1_11 r1_10 VCM AVSS rppd w=4u l=7.44u b=0

* R2a, OUT to VCM: 10 units, 5.0 kOhm
xr2_1 OUT r2_1 AVSS rppd w=4u l=7.44u b=0
xr2_2 r2_1 r2_2 AVSS rppd w=4u l=7.44u b=0
xr2_3 r2_2 r2_3 AVSS rppd w=4u l=7.44u b=0
xr2_4 r2_3 r2_4 AVSS rppd w=4u l=7.44u b=0
xr2_5 r2_4 r2_5 AVSS rppd w=4u l=7.44u b=0
xr2_6 r2_5 r2_6 AVSS rppd w=4u l=7.44u b=0
xr2_7 r2_6 r2_7 AVSS rppd w=4u l=7.44u b=0
xr2_8 r2_7 r2_8 AVSS rppd w=4u l=7.44u b=0
xr2_9 r2_8 r2_9 AVSS rppd w=4u l=7.44u b=0
xr2_10 r2_9 VCM AVSS rppd w=4u l=7.44u b=0
.ends amplifier
