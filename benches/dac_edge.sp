kitad dac_edge: rise-to-fall residue of int1's DAC edges at -20, 0 and +20 mV
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

.param vin=0 vcm=1.1 refp=1.45 refn=0.75 rarm=5k period={1/1.024meg} swing=50m

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vexc vexc 0 {vdd}
xdecap_a0 avdd 0 cap_cmim w=58u l=58u
xdecap_a1 avdd 0 cap_cmim w=58u l=58u
xdecap_a2 avdd 0 cap_cmim w=58u l=58u
xdecap_a3 avdd 0 cap_cmim w=58u l=58u
xdecap_d0 dvdd 0 cap_cmim w=58u l=58u

* bridge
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

* bias
ibias avdd ibias 5u
rbias avdd ibias 10meg
xbias ibias ib_amp ib_int1 ib_int2 avdd 0 bias

* clock through the channel's input filter
vclk clk_src 0 pulse(0 {vdd} 10n 5n 5n {period/2-5n} {period})
rclk clk_src clk 50
xrclk clk clk_in 0 rppd w=1u l=3.9u b=0
xcclk clk_in 0 cap_cmim w=18u l=18u

* comparator input, a square wave that flips the decision on every rising edge
vsquare square_src 0 pulse({vcm+swing} {vcm-swing} {10n+period/2} 5n 5n {period-5n} {2*period})
rsquare square_src square 1k

* amplifier, int1 with its Z held at VCM, and the int2 that its Z drives
xamp inp inn va vcm ib_amp avdd 0 amplifier
xint1 va y2a z1 vcm ib_int1 avdd 0 integrator1
vzsense z1 vcm 0
xint2 z1 y2b z2 vcm ib_int2 avdd 0 integrator2
rhold2 z2 vcm 1

* quantiser and DAC
xcmp square vcm clk_in d db dout avdd 0 dvdd comparator
xdac d db refp refn y2a y2b avdd 0 dac

* latch at D = 0, so the first edge is a rising one on Y2
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vzsense#branch y2a d va

* 4 settling and 8 measured periods at each input
foreach millivolts -20 0 20
  alterparam vin={$millivolts*1e-3}
  reset
  tran 5n 11.76u
  rusage trantime
  let iz = i(vzsense)
  let y2 = v(y2a)
  let dac = v(d)
  let amp = v(va)
  set table = dac_edge_{$millivolts}.txt
  wrdata $table iz y2 dac amp
end
.endc
.end
