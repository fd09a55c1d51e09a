kitad offset: bridge input that nulls int1's net input current
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

.param vcm=1.1 rarm=5k

vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vexc vexc 0 {vdd}

* balanced bridge, the input difference from a source in series with INP
rtp vexc bridgep {rarm}
rbp bridgep 0 {rarm}
rtn vexc inn {rarm}
rbn inn 0 {rarm}
vdiff inp bridgep 0

vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 100n

ibias avdd ibias 5u
rbias avdd ibias 10meg
xbias ibias ib_amp ib_int1 avdd avdd 0 bias

xamp inp inn va vcm ib_amp avdd 0 amplifier

* int1 with its Z held at VCM and its Y2 at VCM; the hold source carries the net Z current
xint1 va vcm z1 vcm ib_int1 avdd 0 integrator1
vhold z1 vcm 0

.control
set num_threads=1

* sweep across the null, then interpolate onto it
dc vdiff -15m 15m 0.5m
meas dc vos when i(vhold)=0
let vos_mv = vos * 1e3
print vos_mv
.endc
.end
