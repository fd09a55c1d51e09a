* hand-written schematic: a DDCC of two devices inside int1
.subckt ddcc_int1 Y1 Y2 Y3 X Z IB AVDD AVSS tail_signal tail_loop
XMPOX x_top gate_p x_foot AVDD sg13_hv_pmos w=64u l=2u ng=8 m=1
XMPY3 n Y3 source_y3 tail_signal sg13_hv_pmos w=400u l=1u ng=40 m=1
.ends
.subckt int1 IN DAC OUT VCM IB AVDD AVSS tail_signal tail_loop
xddcc OUT DAC IN x OUT IB AVDD AVSS tail_signal tail_loop ddcc_int1
xr1_0 x VCM AVSS rppd w=4u l=38.5u b=0
.ends int1
