kitad amp_tone: the amplifier's response to the 200 Hz tone of 12.5 mV peak
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

.param vcm=1.1 rarm=5k tone=12.5m frequency=200

* supply and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
ibias avdd ibias 5u
rbias avdd ibias 10meg
xbias ibias ib_amp ib_int1 avdd avdd 0 bias

* bridge, four 5 kOhm arms, with half the tone in series with each mid-point
vexc vexc 0 {vdd}
rtp vexc bridge_p {rarm}
rbp bridge_p 0 {rarm}
rtn vexc bridge_n {rarm}
rbn bridge_n 0 {rarm}
vtone_p inp bridge_p sin(0 {tone/2} {frequency})
vtone_n bridge_n inn sin(0 {tone/2} {frequency})

vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 100n

* amplifier and its load, int1 with its Z held near VCM
xamp inp inn va vcm ib_amp avdd 0 amplifier
xint1 va vcm z1 vcm ib_int1 avdd 0 integrator1
rhold z1 vcm 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save va vcm_src inp inn

* 1 ms of settling, then one whole period of the tone
tran 0.2u 6.2m 1m 0.2u
rusage trantime
let out = v(va) - v(vcm_src)
let input = v(inp) - v(inn)
wrdata amp_tone.txt out input
.endc
.end
