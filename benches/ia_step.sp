kitad amplifier settling after a 10 mV bridge step
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

* supply and bias
vdd supply 0 {vdd}
rdd supply AVDD 1
ibias AVDD IBIAS 5u
rbias AVDD IBIAS 10meg
xbias IBIAS IB ib_int1 AVDD AVDD 0 bias

* bridge, four 5 kOhm arms, balanced
vexc excitation 0 {vdd}
rb1 excitation bridge_p 5k
rb2 bridge_p 0 5k
rb3 excitation INN 5k
rb4 INN 0 5k

* 10 mV step at 10 us
* The step source sits in series with one mid-point, so the pin still sees the
* bridge resistance.
vstep INP bridge_p pwl(0 0 10u 0 10.005u 10m)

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
save v(VA)
tran 5n 70u 0 20n

* deviation from the final value, 20 to 60 us
* The run starts from the operating point, so its first point is the level before the step.
let va = v(VA)
let initial = va[0]
let final = va[length(va) - 1]
let window = (time ge 20u) and (time le 60u)
let deviation = vecmax(abs(va - final) * window)
let step_v = final - initial
let settle_err_pct = 100 * deviation / abs(step_v)
print step_v settle_err_pct
.endc
.end
