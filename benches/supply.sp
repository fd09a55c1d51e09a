kitad supply: current while converting at 0 mV
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/board.sp

.ic v(xchan.xmod.x1)={vcm} v(xchan.xmod.x2)={vcm}
.ic v(xchan.xmod.xcmp.q)=0 v(xchan.xmod.xcmp.qb)={vdd}

.control
set num_threads=1
save i(vavdd) i(vdvdd)
tran 20n 39.07u

* 20 cycles of settling, then 20 converting cycles
meas tran iavdd avg i(vavdd) from=19.54u to=39.07u
meas tran idvdd avg i(vdvdd) from=19.54u to=39.07u
let idd_ma = -(iavdd + idvdd) * 1e3
let iavdd_ma = -iavdd * 1e3
let idvdd_ma = -idvdd * 1e3
print idd_ma iavdd_ma idvdd_ma
rusage all
.endc
.end
