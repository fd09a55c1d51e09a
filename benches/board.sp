* kitad board around the channel

.param vin=0 vcm=1.1 refp=1.45 refn=0.75 rarm=5k period={1/1.024meg}

* supplies, excitation on its own source
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vexc vexc 0 {vdd}

* bridge, two arms up and two down by dR/R = vin/vexc
rtp vexc inp {rarm*(1-vin/vdd)}
rbp inp 0 {rarm*(1+vin/vdd)}
rtn vexc inn {rarm*(1+vin/vdd)}
rbn inn 0 {rarm*(1-vin/vdd)}

* references
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 100n
vrefp refp_src 0 {refp}
rrefp refp_src refp 50
crefp refp 0 100n
vrefn refn_src 0 {refn}
rrefn refn_src refn 50
crefn refn 0 100n

* bias current
ibias avdd ibias 5u
rbias avdd ibias 10meg

* clock, low at the start and first rising 10 ns in
vclk clk_src 0 pulse(0 {vdd} 10n 5n 5n {period/2-5n} {period})
rclk clk_src clk 50

xchan avdd 0 dvdd inp inn vcm refp refn ibias clk dout dclk channel

* the decimator's DOUT and DCLK inputs with their wiring
xcdout dout 0 cparasitic C=10f
xcdclk dclk 0 cparasitic C=10f
