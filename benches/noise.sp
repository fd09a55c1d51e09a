kitad noise: amplifier and int1 referred to the bridge, 1 Hz to 2 kHz
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp

.param vcm=1.1 rarm=5k

vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vexc vexc 0 {vdd}

* noiseless bridge; vsig in one top arm moves the bridge output by half of it
vsig vexc arm 0 ac 1
rtp arm inp {rarm} noisy=0
rbp inp 0 {rarm} noisy=0
rtn vexc inn {rarm} noisy=0
rbn inn 0 {rarm} noisy=0

vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50 noisy=0
cvcm vcm 0 100n

ibias avdd ibias 5u
rbias avdd ibias 10meg noisy=0
xbias ibias ib_amp ib_int1 avdd avdd 0 bias

xamp inp inn va vcm ib_amp avdd 0 amplifier

* int1 held at VCM by a noiseless 1 kOhm, Y2 at VCM
xint1 va vcm z1 vcm ib_int1 avdd 0 integrator1
rhold z1 vcm 1k noisy=0

.control
set num_threads=1
option sparse
op
let z_dc_v = v(z1)
let va_dc_v = v(va)
print z_dc_v va_dc_v
noise v(z1, vcm) vsig dec 20 1 2k 1
setplot noise2
let vn_uv = inoise_total / 2 * 1e6
print vn_uv

* device shares for the post script
set filetype=ascii
write noise_summary.raw
.endc
.end
