kitad model_comparator: decision level of the comparator on a slow ramp

.param vcm=1.1 refp=1.45 refn=0.75 period={1/1.024meg} cycles=160 span=2m

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 100n
vrefp refp_src 0 {refp}
rrefp refp_src refp 50
crefp refp 0 100n
vrefn refn_src 0 {refn}
rrefn refn_src refn 50
crefn refn 0 100n

* clock through the channel's input filter
vclk clk_src 0 pulse(0 {vdd} 10n 5n 5n {period/2-5n} {period})
rclk clk_src clk 50
xrclk clk clk_in 0 rppd w=1u l=3.9u b=0
xcclk clk_in 0 cap_cmim w=18u l=18u

* ramp of 20 uV a period across VCM, from int2's Z through 1 kOhm
vramp ramp_src vcm pwl(0 {-span} {cycles*period} {span})
rramp ramp_src ramp 1k
cramp ramp 0 13p

* comparator driving the DAC
xcmp ramp vcm clk_in d db dout avdd 0 dvdd comparator
xdac d db refp refn y2a y2b avdd 0 dac
cy2a y2a 0 1p
cy2b y2b 0 0.2p

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout dvdd ramp vcm
tran 5n 156.26u
let input = v(ramp) - v(vcm)
wrdata comparator.txt dout dvdd input
.endc
.end
