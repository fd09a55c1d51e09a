* int1: the drawn core of the first integrator, its DDCC with grounded R1, R2 and C
* The pair tails are pins, so that the level above can hang the wells' junctions on them.
.subckt int1 IN DAC OUT VCM IB AVDD AVSS tail_signal tail_loop
xddcc OUT DAC IN x OUT IB AVDD AVSS tail_signal tail_loop ddcc_int1

* R1, X to VCM: 10 x 2.5 kOhm rppd, w 4u (R1 = 25 kOhm, tau1 = R1 C1 = 8 clock periods)
xr1_0 x r1_1 AVSS rppd w=4u l=38.5u b=0
xr1_1 r1_1 r1_2 AVSS rppd w=4u l=38.5u b=0
xr1_2 r1_2 r1_3 AVSS rppd w=4u l=38.5u b=0
xr1_3 r1_3 r1_4 AVSS rppd w=4u l=38.5u b=0
xr1_4 r1_4 r1_5 AVSS rppd w=4u l=38.5u b=0
xr1_5 r1_5 r1_6 AVSS rppd w=4u l=38.5u b=0
xr1_6 r1_6 r1_7 AVSS rppd w=4u l=38.5u b=0
xr1_7 r1_7 r1_8 AVSS rppd w=4u l=38.5u b=0
xr1_8 r1_8 r1_9 AVSS rppd w=4u l=38.5u b=0
xr1_9 r1_9 VCM AVSS rppd w=4u l=38.5u b=0

* R2, Z to VCM: the same unit and count as R1, so R1 = R2 tracks over corners
xr2_0 OUT r2_1 AVSS rppd w=4u l=38.5u b=0
xr2_1 r2_1 r2_2 AVSS rppd w=4u l=38.5u b=0
xr2_2 r2_2 r2_3 AVSS rppd w=4u l=38.5u b=0
xr2_3 r2_3 r2_4 AVSS rppd w=4u l=38.5u b=0
xr2_4 r2_4 r2_5 AVSS rppd w=4u l=38.5u b=0
xr2_5 r2_5 r2_6 AVSS rppd w=4u l=38.5u b=0
xr2_6 r2_6 r2_7 AVSS rppd w=4u l=38.5u b=0
xr2_7 r2_7 r2_8 AVSS rppd w=4u l=38.5u b=0
xr2_8 r2_8 r2_9 AVSS rppd w=4u l=38.5u b=0
xr2_9 r2_9 VCM AVSS rppd w=4u l=38.5u b=0

* C, Z to VCM: 40 x 7.80 pF cap_cmim (312 pF), top plate on Z
xc_0 OUT VCM cap_cmim w=72u l=72u
xc_1 OUT VCM cap_cmim w=72u l=72u
xc_2 OUT VCM cap_cmim w=72u l=72u
xc_3 OUT VCM cap_cmim w=72u l=72u
xc_4 OUT VCM cap_cmim w=72u l=72u
xc_5 OUT VCM cap_cmim w=72u l=72u
xc_6 OUT VCM cap_cmim w=72u l=72u
xc_7 OUT VCM cap_cmim w=72u l=72u
xc_8 OUT VCM cap_cmim w=72u l=72u
xc_9 OUT VCM cap_cmim w=72u l=72u
xc_10 OUT VCM cap_cmim w=72u l=72u
xc_11 OUT VCM cap_cmim w=72u l=72u
xc_12 OUT VCM cap_cmim w=72u l=72u
xc_13 OUT VCM cap_cmim w=72u l=72u
xc_14 OUT VCM cap_cmim w=72u l=72u
xc_15 OUT VCM cap_cmim w=72u l=72u
xc_16 OUT VCM cap_cmim w=72u l=72u
xc_17 OUT VCM cap_cmim w=72u l=72u
xc_18 OUT VCM cap_cmim w=72u l=72u
xc_19 OUT VCM cap_cmim w=72u l=72u
xc_20 OUT VCM cap_cmim w=72u l=72u
xc_21 OUT VCM cap_cmim w=72u l=72u
xc_22 OUT VCM cap_cmim w=72u l=72u
xc_23 OUT VCM cap_cmim w=72u l=72u
xc_24 OUT VCM cap_cmim w=72u l=72u
xc_25 OUT VCM cap_cmim w=72u l=72u
xc_26 OUT VCM cap_cmim w=72u l=72u
xc_27 OUT VCM cap_cmim w=72u l=72u
xc_28 OUT VCM cap_cmim w=72u l=72u
xc_29 OUT VCM cap_cmim w=72u l=72u
xc_30 OUT VCM cap_cmim w=72u l=72u
xc_31 OUT VCM cap_cmim w=72u l=72u
xc_32 OUT VCM cap_cmim w=72u l=72u
xc_33 OUT VCM cap_cmim w=72u l=72u
xc_34 OUT VCM cap_cmim w=72u l=72u
xc_35 OUT VCM cap_cmim w=72u l=72u
xc_36 OUT VCM cap_cmim w=72u l=72u
xc_37 OUT VCM cap_cmim w=72u l=72u
xc_38 OUT VCM cap_cmim w=72u l=72u
xc_39 OUT VCM cap_cmim w=72u l=72u
.ends int1
