int1: DC gain of the first integrator at the input level that puts Z at VCM, loaded by int2's input
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/build/ddcc_int.spice

.param vin=1.1

* supply and references
vsup vdd_src 0 {vdd}
rsup vdd_src avdd 1
vcm_src cm_src 0 1.1
rcm cm_src vcm 50
ccm vcm 0 100n
vdac dac_src 0 1.1
iib1 ib1 0 3u
iib2 ib2 0 4u

* int1, loaded by the input of an int2
vin in_src 0 dc {vin} ac 1
rin in_src in 5k
rdac dac_src dac 10k
xint1 in dac out vcm ib1 avdd 0 integrator1
rdac2 dac_src dac2 10k
xload out dac2 out2 vcm ib2 avdd 0 integrator2
cload2 out2 0 20f
* The load integrator has no operating point of its own, so its output is held near VCM.
rhold2 out2 vcm 1

* Z held at VCM through 1e15 H: the operating point stays the held one, AC sees it open
vforce force 0 1.1
rforce out hold 1
lforce hold force 1e15

.control
set num_threads=1
set noaskquit

* input level that makes the held current zero, by two secant steps
set level = 1.1
set delta = 0.01
foreach round 1 2
  alterparam vin = $level
  reset
  op
  let base = i(vforce)
  set base = "$&base"
  let trial = $level + $delta
  alterparam vin = $&trial
  reset
  op
  let next = $level - $delta * $base / (i(vforce) - $base)
  set level = "$&next"
  set delta = 0.001
end

alterparam vin = $level
reset
op
let z_dc_v = v(out)
let y3_dc_v = v(in)
let held_na = i(vforce) * 1e9
print z_dc_v y3_dc_v held_na

ac dec 20 1e-3 1e8
let h = db(v(out) / v(in))
meas ac gain_db find h at=0.1
.endc
.end
