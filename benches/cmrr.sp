kitad amplifier CMRR at 50 Hz from the bridge
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

* supply and bias
vdd supply 0 {vdd}
rdd supply AVDD 1
ibias AVDD IBIAS 5u
rbias AVDD IBIAS 10meg
xbias IBIAS IB ib_int1 AVDD AVDD 0 bias

* bridge, four 5 kOhm arms
* The return source moves the whole bridge in the common-mode run, and the two
* series sources drive the pins differentially behind the bridge resistance.
vexc excitation bridge_return {vdd}
vret bridge_return 0 0 ac 0
rb1 excitation bridge_p 5k
rb2 bridge_p bridge_return 5k
rb3 excitation bridge_n 5k
rb4 bridge_n bridge_return 5k
vdp bridge_p INP 0 ac 0.5
vdn INN bridge_n 0 ac 0.5

* common-mode reference
vcm vcm_source 0 1.1
rcm vcm_source VCM 50
ccm VCM 0 100n

* amplifier and next stage
* The loading int1 has no operating point of its own, so its Z is held near VCM.
xamp INP INN VA VCM IB AVDD 0 amplifier
xint1 VA VCM z1 VCM ib_int1 AVDD 0 integrator1
rhold z1 VCM 1

.control
set num_threads=1
op
let va_dc_v = v(VA)
print va_dc_v

ac lin 1 50 50
let gain = mag(v(VA) / (v(INP) - v(INN)))
let gain_db = db(gain)

alter vdp acmag = 0
alter vdn acmag = 0
alter vret acmag = 1
ac lin 1 50 50
let cm_gain = mag(v(VA) / ((v(INP) + v(INN)) / 2))
let cmrr_db = db(ac1.gain) - db(cm_gain)
let gain_db = ac1.gain_db
print gain_db cmrr_db
.endc
.end
