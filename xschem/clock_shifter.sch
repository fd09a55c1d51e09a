v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_shifter} 0 -300 0 0 0.4 0.4 {}
T {CLK down to DVDD for the decimator, the same stage as DOUT's, so DCLK rises when CLK falls} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=CLK}
C {opin.sym} 360 0 0 0 {name=p2 lab=DCLK}
C {iopin.sym} 220 -220 3 0 {name=p3 lab=DVDD}
C {iopin.sym} 220 220 1 0 {name=p4 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MCKP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv gate at AVDD level, well on DVDD} 260 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MCKN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv gate at AVDD level} 260 130 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 -100 0 1 {name=l0 lab=DVDD}
C {lab_pin.sym} 220 100 0 1 {name=l1 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 300 60 0 0 {name=CW_DCLK model=cparasitic C=5f spiceprefix=X}
T {wire load estimate} 330 80 0 0 0.18 0.18 {}
C {lab_pin.sym} 300 90 0 0 {name=l2 lab=AVSS}
N 220 -220 220 -130 {lab=DVDD}
N 220 130 220 220 {lab=AVSS}
N 220 -70 220 70 {lab=DCLK}
N 220 0 360 0 {lab=DCLK}
N 300 0 300 30 {lab=DCLK}
N 60 0 140 0 {lab=CLK}
N 140 -100 140 100 {lab=CLK}
N 140 -100 180 -100 {lab=CLK}
N 140 100 180 100 {lab=CLK}
