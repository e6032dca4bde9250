* ------------------------------------------------------------------------------------
* linestep.sp                VIN step 0.8 to 1.0 V and back at 10 uA
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=10u cload=50p

* ---- stimulus -----------------------------------------------------------------------
* VIN spans the whole range at every corner, so it does not follow {vdd}. The first edge
* waits until 4 ms, as VOUT is still settling from start-up at 2 ms at sf, 0.8 V.
VIN   vin   0  pwl(0 0 100u 0.8 4m 0.8 4.01m 1.0 6m 1.0 6.01m 0.8 8m 0.8)
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL    vout  0  pwl(0 0 150u 0 250u {iload})

* ---- measurement --------------------------------------------------------------------
.control
tran 0.5u 8m
meas tran vlow   avg v(vout) from=3.8m  to=4m
meas tran vhigh  avg v(vout) from=5.8m  to=6m
meas tran vback  avg v(vout) from=7.8m  to=8m
meas tran uptop  max v(vout) from=4m    to=6m
meas tran upbot  min v(vout) from=4m    to=6m
meas tran dntop  max v(vout) from=6m    to=8m
meas tran dnbot  min v(vout) from=6m    to=8m
meas tran pplow  pp  v(vout) from=3.8m  to=4m
meas tran vr     avg v(vrefs) from=3.8m to=4m
let rise_mv = max(uptop - vlow, vlow - upbot) * 1000
let fall_mv = max(dntop - vhigh, vhigh - dnbot) * 1000
let excursion_mv = max(rise_mv, fall_mv)
let settle_mv = max(abs(vhigh - vr), abs(vback - vr)) * 1000

* settled levels only: a loop that has not come back prints nothing
if abs(vlow - vr) < 0.02 and pplow < 1e-3
  if settle_mv < 20
    print excursion_mv rise_mv fall_mv
  end
end

* ---- curves -------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata linestep.txt v(vout) v(vin) v(vrefs)
.endc
.end
