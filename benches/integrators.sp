integrators: DC gain and pole of int1 and int2 at the input level that puts Z at VCM
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

.param vin1=1.1 vin2=1.1 rforce=1

* supply and references
vsup vdd_src 0 {vdd}
rsup vdd_src avdd 1
vcm_src cm_src 0 1.1
rcm cm_src vcm 50
ccm vcm 0 100n
vdac dac_src 0 1.1
iib1 ib1 0 3u
iib2 ib2 0 3u
iib3 ib3 0 3u

* int1, loaded by the input of an int2
vin1 in1_src 0 dc {vin1} ac 1
rin1 in1_src in1 5k
rdac1 dac_src dac1 10k
vsense1 avdd avdd1 0
xint1 in1 dac1 out1 vcm ib1 avdd1 0 integrator1
rdac3 dac_src dac3 10k
xload out1 dac3 out3 vcm ib3 avdd 0 integrator2
cload3 out3 0 20f
* The load integrator has no operating point of its own, so its output is held near VCM.
rhold3 out3 vcm 1

* int2, loaded by the comparator input
vin2 in2_src 0 dc {vin2} ac 1
rin2 in2_src in2 5k
rdac2 dac_src dac2 10k
vsense2 avdd avdd2 0
xint2 in2 dac2 out2 vcm ib2 avdd2 0 integrator2
cload2 out2 0 20f

* output hold for the input search
* Each output is held at VCM through rforce, and the input that makes the held current zero
* is found by two secant steps. The hold carries 1e15 H, so the operating point stays the held
* one (a released lossless integrator has other DC solutions on the rails) while AC sees it open.
vforce1 force1 0 1.1
rforce1 out1 hold1 {rforce}
lforce1 hold1 force1 1e15
vforce2 force2 0 1.1
rforce2 out2 hold2 {rforce}
lforce2 hold2 force2 1e15

.control
set num_threads=1
set noaskquit

* input search, outputs held
set level1 = 1.1
set level2 = 1.1
set delta = 0.01
foreach round 1 2
  alterparam vin1 = $level1
  alterparam vin2 = $level2
  reset
  op
  let base1 = i(vforce1)
  let base2 = i(vforce2)
  set base1 = "$&base1"
  set base2 = "$&base2"
  let trial1 = $level1 + $delta
  let trial2 = $level2 + $delta
  alterparam vin1 = $&trial1
  alterparam vin2 = $&trial2
  reset
  op
  let next1 = $level1 - $delta * $base1 / (i(vforce1) - $base1)
  let next2 = $level2 - $delta * $base2 / (i(vforce2) - $base2)
  set level1 = "$&next1"
  set level2 = "$&next2"
  set delta = 0.001
end

* integrators at the found levels, open to AC
alterparam vin1 = $level1
alterparam vin2 = $level2
reset
op
let int1_z_dc_v = v(out1)
let int1_y3_dc_v = v(in1)
let int2_z_dc_v = v(out2)
let int2_y3_dc_v = v(in2)
let int1_supply_ua = i(vsense1) * 1e6
let int2_supply_ua = i(vsense2) * 1e6
* current left in each hold at the found level; a failed search shows here, not in Z
let int1_held_na = i(vforce1) * 1e9
let int2_held_na = i(vforce2) * 1e9
print int1_z_dc_v int1_y3_dc_v int2_z_dc_v int2_y3_dc_v int1_supply_ua int2_supply_ua
print int1_held_na int2_held_na

ac dec 20 1e-3 1e8
let h1 = db(v(out1) / v(in1))
let h2 = db(v(out2) / v(in2))
meas ac int1_gain_db find h1 at=0.1
meas ac int2_gain_db find h2 at=0.1
let corner1 = int1_gain_db - 3
let corner2 = int2_gain_db - 3
meas ac int1_f3db when h1=$&corner1 fall=1
meas ac int2_f3db when h2=$&corner2 fall=1
meas ac int1_funity when h1=0 fall=1
meas ac int2_funity when h2=0 fall=1
let int1_pole_ratio = int1_f3db / int1_funity
let int2_pole_ratio = int2_f3db / int2_funity
print int1_pole_ratio int2_pole_ratio

* Rx/R1 from the X terminal at 0.1 Hz
* X sits on R1 behind Rx, so v(x) falls short of Vy1 - Vy2 + Vy3 by Rx/(R1 + Rx), about Rx/R1.
* Any gain error of the X follower lands in the same figure.
let x1_ratio = v(xint1.xcore.x) / (v(out1) - v(dac1) + v(in1))
let x2_ratio = v(xint2.x) / (v(out2) - v(dac2) + v(in2))
let x1_loss = 100 * (1 - real(x1_ratio))
let x2_loss = 100 * (1 - real(x2_ratio))
meas ac int1_rx_pct find x1_loss at=0.1
meas ac int2_rx_pct find x2_loss at=0.1
.endc
.end
