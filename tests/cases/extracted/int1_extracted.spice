* hand-written extraction of the same cell: devices numbered, S/D of one swapped, a dummy
.subckt int1 IN DAC OUT VCM IB AVDD AVSS tail_signal tail_loop
X0 x VCM AVSS rppd l=38.5u w=4u
X1 xddcc_x_foot xddcc_gate_p xddcc_x_top AVDD sg13_hv_pmos w=64u l=2u ng=8 pre_layout=0
X2 xddcc_n IN xddcc_source_y3 tail_signal sg13_hv_pmos w=400u l=1u ng=40 pre_layout=0
X3 tail_signal tail_signal tail_signal tail_signal sg13_hv_pmos w=40u l=1u ng=4 pre_layout=0
Cw0 x AVSS 1e-15
.ends
