kitad startup: supply ramp with the clock running and +20 mV at the bridge
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp

.param vin=20m vcm=1.1 refp=1.45 refn=0.75 rarm=5k period={1/1.024meg} ramp=10u

* supplies and references ramp together from zero
vavdd avdd_src 0 pwl(0 0 {ramp} {vdd})
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 pwl(0 0 {ramp} {dvdd})
rdvdd dvdd_src dvdd 1
vexc vexc 0 pwl(0 0 {ramp} {vdd})

rtp vexc inp {rarm*(1-vin/vdd)}
rbp inp 0 {rarm*(1+vin/vdd)}
rtn vexc inn {rarm*(1+vin/vdd)}
rbn inn 0 {rarm*(1-vin/vdd)}

vvcm vcm_src 0 pwl(0 0 {ramp} {vcm})
rvcm vcm_src vcm 50
cvcm vcm 0 100n
vrefp refp_src 0 pwl(0 0 {ramp} {refp})
rrefp refp_src refp 50
crefp refp 0 100n
vrefn refn_src 0 pwl(0 0 {ramp} {refn})
rrefn refn_src refn 50
crefn refn 0 100n

ibias avdd ibias 5u
rbias avdd ibias 10meg

* the clock swings with the supply so that it never drives above AVDD
vclk clk_full 0 pulse(0 1 10n 5n 5n {period/2-5n} {period})
bclk clk_src 0 v = v(clk_full) * v(avdd_src)
rclk clk_src clk 50

xchan avdd 0 dvdd inp inn vcm refp refn ibias clk dout dclk channel

* the decimator's DOUT and DCLK inputs with their wiring
xcdout dout 0 cparasitic C=10f
xcdclk dclk 0 cparasitic C=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vcm inp inn xchan.va xchan.xamp.x xchan.xmod.x1 xchan.xmod.x2 xchan.xmod.y2a xchan.xmod.y2b
+ xchan.xmod.xint1.xcore.x xchan.xmod.xint2.x

* ramp, then 80 us of conversion
tran 20n 90u
let va = v(xchan.va)
let amp_x = v(xchan.xamp.x)
let amp_y1 = v(xchan.va)
let amp_y2 = v(inn)
let amp_y3 = v(inp)
let int1_x = v(xchan.xmod.xint1.xcore.x)
let int1_y1 = v(xchan.xmod.x1)
let int1_y2 = v(xchan.xmod.y2a)
let int1_y3 = v(xchan.va)
let int2_x = v(xchan.xmod.xint2.x)
let int2_y1 = v(xchan.xmod.x2)
let int2_y2 = v(xchan.xmod.y2b)
let int2_y3 = v(xchan.xmod.x1)
wrdata startup.txt va vcm amp_x amp_y1 amp_y2 amp_y3 int1_x int1_y1 int1_y2 int1_y3 int2_x int2_y1 int2_y2 int2_y3
.endc
.end
