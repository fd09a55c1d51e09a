kitad recovery: the channel at 0 mV from one integrator at a rail
.include $ROOT/spice/amplifier.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/board.sp

* case 0 to 3: int1 high, int1 low, int2 high, int2 low
.param rail_case=0 high={vdd-0.2} low=0.2
.param z1_start={rail_case == 0 ? high : (rail_case == 1 ? low : vcm)}
.param z2_start={rail_case == 2 ? high : (rail_case == 3 ? low : vcm)}

* defined start of the channel bench, then one Z moved to a rail
.ic v(xchan.xmod.x1)={z1_start} v(xchan.xmod.x2)={z2_start}
.ic v(xchan.xmod.xcmp.q)=0 v(xchan.xmod.xcmp.qb)={vdd}

* leakage of the hold and detectors into Z at the edges of the normal swing, on two more pors
vleak1 leak1 vcm dc 0.1
vleak2 leak2 vcm dc 0.3
xleak_high vcm leak1 leak2 avdd 0 por
vleak3 leak3 vcm dc -0.1
vleak4 leak4 vcm dc -0.3
xleak_low vcm leak3 leak4 avdd 0 por

* the same levels on bare nodes, so the simulator's node shunt drops out of the difference
vbare1 bare1 vcm dc 0.1
vbare2 bare2 vcm dc 0.3
vbare3 bare3 vcm dc -0.1
vbare4 bare4 vcm dc -0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save avdd vcm xchan.xmod.xpor.rst inp inn xchan.va xchan.xamp.x xchan.xmod.x1 xchan.xmod.x2 xchan.xmod.y2a xchan.xmod.y2b
+ xchan.xmod.xint1.xcore.x xchan.xmod.xint2.x vleak1#branch vleak2#branch vleak3#branch vleak4#branch

* 64 us from each rail state
* A 20 ns step limit stopped the int1_high case at tt with 'timestep too small' on avdd at 12.7 us
* under the sign-off options, so this bench steps by at most 10 ns.
set cases = ( int1_high int1_low int2_high int2_low )
foreach index 0 1 2 3
  alterparam rail_case=$index
  reset
  tran 10n 64u
  rusage trantime
  if $index eq 0
    meas tran leak1 find i(vleak1) at=60u
    meas tran bare1 find i(vbare1) at=60u
    meas tran leak2 find i(vleak2) at=60u
    meas tran bare2 find i(vbare2) at=60u
    meas tran leak3 find i(vleak3) at=60u
    meas tran bare3 find i(vbare3) at=60u
    meas tran leak4 find i(vleak4) at=60u
    meas tran bare4 find i(vbare4) at=60u
    let int1_leak_high_pa = (leak1 - bare1) * 1e12
    let int2_leak_high_pa = (leak2 - bare2) * 1e12
    let int1_leak_low_pa = (leak3 - bare3) * 1e12
    let int2_leak_low_pa = (leak4 - bare4) * 1e12
    print int1_leak_high_pa int2_leak_high_pa int1_leak_low_pa int2_leak_low_pa
  end
  let hold = v(xchan.xmod.xpor.rst)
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
  let position = $index + 1
  set table = recovery_$cases[$&position].txt
  wrdata $table avdd vcm hold amp_x amp_y1 amp_y2 amp_y3 int1_x int1_y1 int1_y2 int1_y3 int2_x int2_y1 int2_y2 int2_y3
end
.endc
.end
