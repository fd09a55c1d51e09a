kitad channel: bitstream mean at -20, 0 and +20 mV
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/board.sp

* defined start: int1 at b2 times the expected amplifier output, int2 at VCM, latch at D = 0
.ic v(xchan.xmod.x1)={vcm+0.25*10*vin} v(xchan.xmod.x2)={vcm}
.ic v(xchan.xmod.xcmp.q)=0 v(xchan.xmod.xcmp.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout dvdd dclk xchan.xmod.x1 xchan.xmod.x2 xchan.va xchan.xmod.y2a xchan.xmod.y2b
+ xchan.xmod.xint1.xcore.x xchan.xmod.xint2.x

* 320 cycles each
foreach millivolts -20 0 20
  alterparam vin={$millivolts*1e-3}
  reset
  tran 20n 312.52u
  rusage trantime
  let int1_x = v(xchan.xmod.xint1.xcore.x)
  let int1_y1 = v(xchan.xmod.x1)
  let int1_y2 = v(xchan.xmod.y2a)
  let int1_y3 = v(xchan.va)
  let int2_x = v(xchan.xmod.xint2.x)
  let int2_y1 = v(xchan.xmod.x2)
  let int2_y2 = v(xchan.xmod.y2b)
  let int2_y3 = v(xchan.xmod.x1)
  set table = channel_{$millivolts}.txt
  wrdata $table dout dvdd dclk int1_x int1_y1 int1_y2 int1_y3 int2_x int2_y1 int2_y2 int2_y3
end
.endc
.end
