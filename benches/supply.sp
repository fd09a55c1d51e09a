kitad supply: current while converting, the worst of -25, 0 and +25 mV
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/board.sp

* defined start, as in the channel bench
.ic v(xchan.xmod.x1)={vcm+0.25*10*vin} v(xchan.xmod.x2)={vcm}
.ic v(xchan.xmod.xcmp.q)=0 v(xchan.xmod.xcmp.qb)={vdd}

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vvcm)
let idd_ma = 0

* each input: 20 cycles of settling, then 20 converting cycles
foreach millivolts -25 0 25
  alterparam vin={$millivolts*1e-3}
  reset
  tran 20n 39.07u
  rusage trantime
  meas tran iavdd avg i(vavdd) from=19.54u to=39.07u
  meas tran idvdd avg i(vdvdd) from=19.54u to=39.07u
  meas tran ivcm avg i(vvcm) from=19.54u to=39.07u
  let total = -(iavdd + idvdd) * 1e3
  let analog = -iavdd * 1e3
  let digital = -idvdd * 1e3
  let vcm_sink = ivcm * 1e6

  * figure names carry the input as m25, 0 and p25
  let magnitude = abs($millivolts)
  set tag = "$&magnitude"
  if $millivolts < 0
    set tag = "m$&magnitude"
  end
  if $millivolts > 0
    set tag = "p$&magnitude"
  end
  echo "idd_{$tag}_ma = $&total"
  echo "iavdd_{$tag}_ma = $&analog"
  echo "idvdd_{$tag}_ma = $&digital"
  echo "vcm_sink_{$tag}_ua = $&vcm_sink"
  let const.idd_ma = max(const.idd_ma, total)
end

setplot const
print idd_ma
.endc
.end
