kitad offset: bridge input that nulls int1's net input current
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

.param vin=0 vcm=1.1 rarm=5k

vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vexc vexc 0 {vdd}

rtp vexc inp {rarm*(1-vin/vdd)}
rbp inp 0 {rarm*(1+vin/vdd)}
rtn vexc inn {rarm*(1+vin/vdd)}
rbn inn 0 {rarm*(1-vin/vdd)}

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

* two points, then a secant step onto the null
alterparam vin=-2m
reset
op
let va_a = v(va)
let current_a = i(vhold)
alterparam vin=2m
reset
op
let current_b = i(vhold)
let vin_c = -2m - current_a * 4m / (current_b - current_a)
alterparam vin = $&vin_c
reset
op
let current_c = i(vhold)
let slope = (current_b - current_a) / 4m
let vos_mv = (vin_c - current_c / slope) * 1e3
let residual_na = current_c * 1e9
print vos_mv residual_na
.endc
.end
