kitad model_blocks: amplifier transfer, integrator Z currents, Z capacitance and DAC levels
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

.param vcm=1.1 refp=1.45 refn=0.75 rarm=5k state=0

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vexc vexc 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 100n
vrefp refp_src 0 {refp}
rrefp refp_src refp 50
crefp refp 0 100n
vrefn refn_src 0 {refn}
rrefn refn_src refn 50
crefn refn 0 100n

* bias, one block for the amplifier and its load, one for the integrators
ibias_a avdd ibias_a 5u
rbias_a avdd ibias_a 10meg
xbias_a ibias_a ib_amp ib_load1 ib_load2 avdd 0 bias
ibias_b avdd ibias_b 5u
rbias_b avdd ibias_b 10meg
xbias_b ibias_b ib_spare ib_int1 ib_int2 avdd 0 bias
vspare ib_spare avdd 0

* amplifier on a balanced bridge, the input difference in series with INP
* It has a VCM network of its own, as on the board, because its X and Z currents return through
* VCM's 50 Ohm and move VA against the DAC levels by about 2 % of the signal.
vvcma vcma_src 0 {vcm}
rvcma vcma_src vcma 50
cvcma vcma 0 100n
rtp vexc bridgep {rarm}
rbp bridgep 0 {rarm}
rtn vexc inn {rarm}
rbn inn 0 {rarm}
vdiff inp bridgep 0
xamp inp inn va vcma ib_amp avdd 0 amplifier
xload1 va vcma zload1 vcma ib_load1 avdd 0 integrator1
vholdload1 zload1 vcma 0

* DAC held in one state
vd d 0 {state*vdd}
vdb db 0 {(1-state)*vdd}
xdac d db refp refn y2a y2b avdd 0 dac

* int1 from a swept Y3, its Z held, loaded by an int2 input
vy3a y3a 0 {vcm}
xint1 y3a y2a z1 vcm ib_int1 avdd 0 integrator1
vz1 z1 0 {vcm}
xload2 z1 vcm zload2 vcm ib_load2 avdd 0 integrator2
rholdload2 zload2 vcm 1

* int2 from a swept Y3, its Z held, loaded by the comparator's input
vy3b y3b 0 {vcm}
xint2 y3b y2b z2 vcm ib_int2 avdd 0 integrator2
vz2 z2 0 {vcm}
cload2 z2 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplifier transfer and DAC levels, against the reference sources rather than the VCM node
dc vdiff -30m 30m 2.5m
let out = v(va) - v(vcma_src)
wrdata amplifier_dc.txt out

* each DAC state: levels at Y2, Z currents against Y3 and against Z
foreach state 0 1
  alterparam state=$state
  reset
  op
  let int1_level = v(y2a) - v(vcm_src)
  let int2_level = v(y2b) - v(vcm_src)
  wrdata dac_{$state}.txt int1_level int2_level

  dc vy3a 0.8 1.4 10m
  let w = v(y3a) - v(y2a)
  let current = i(vz1)
  wrdata int1_current_{$state}.txt w current

  dc vy3b 0.8 1.4 10m
  let w = v(y3b) - v(y2b)
  let current = i(vz2)
  wrdata int2_current_{$state}.txt w current

  dc vz1 1.0 1.2 10m
  let level = v(z1) - v(vcm)
  let current = i(vz1)
  wrdata int1_loss_{$state}.txt level current

  dc vz2 1.0 1.2 10m
  let level = v(z2) - v(vcm)
  let current = i(vz2)
  wrdata int2_loss_{$state}.txt level current
end

* capacitance at each Z from the AC current of its hold
alter @vz1[acmag]=1
alter @vz2[acmag]=1
ac dec 10 1k 100k
let int1_admittance = -i(vz1)
let int2_admittance = -i(vz2)
wrdata z_admittance.txt real(int1_admittance) imag(int1_admittance) real(int2_admittance) imag(int2_admittance)
.endc
.end
