* kitad bridge readout channel
.subckt channel AVDD AVSS DVDD INP INN VCM REFP REFN IBIAS CLK DOUT
xbias IBIAS ib_amp ib_int1 ib_int2 AVDD AVSS bias
xamp INP INN va VCM ib_amp AVDD AVSS amplifier
xmod va VCM REFP REFN ib_int1 ib_int2 CLK DOUT AVDD AVSS DVDD modulator
.ends channel
