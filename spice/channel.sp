* kitad bridge readout channel
.subckt channel AVDD AVSS DVDD INP INN VCM REFP REFN IBIAS CLK DOUT DCLK
xbias IBIAS ib_amp ib_int1 ib_int2 AVDD AVSS bias
xamp INP INN va VCM ib_amp AVDD AVSS amplifier
* clock input filter, 1 kOhm and 0.5 pF
xrclk CLK clk_in AVSS rppd w=1u l=3.9u b=0
xcclk clk_in AVSS cap_cmim w=18u l=18u
xmod va VCM REFP REFN ib_int1 ib_int2 clk_in DOUT AVDD AVSS DVDD modulator

* decimator clock on DVDD
* The decimator samples DOUT on DCLK's rising edge, which is CLK's falling one, half a period
* after the comparator decides, so DOUT has settled whatever the two shifters' delays.
xclkshift clk_in DCLK DVDD AVSS clock_shifter

* supply decoupling, 20 pF on AVDD and 5 pF on DVDD
* The comparator's edges draw their charge from here rather than through the supply's
* bond wire, so the supply nodes stay quiet while it regenerates.
xdecap_a0 AVDD AVSS cap_cmim w=58u l=58u
xdecap_a1 AVDD AVSS cap_cmim w=58u l=58u
xdecap_a2 AVDD AVSS cap_cmim w=58u l=58u
xdecap_a3 AVDD AVSS cap_cmim w=58u l=58u
xdecap_d0 DVDD AVSS cap_cmim w=58u l=58u
.ends channel
