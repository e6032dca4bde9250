* ------------------------------------------------------------------------------------
* step.sp                    Load step, undershoot and overshoot
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 cload=50p istart=1u

* ---- stimulus -----------------------------------------------------------------------
* {istart} to 200 uA in 100 us, held 0.8 ms, back in 100 us
VIN   vin   0  pwl(0 0 100u {vdd})
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL    vout  0  pwl(0 0 150u 0 250u {istart} 2m {istart} 2.1m 200u 3m 200u 3.1m {istart}
+                4.5m {istart})

* ---- measurement --------------------------------------------------------------------
.control
tran 0.2u 4.5m
meas tran v0    avg v(vout)  from=1.8m to=2m
meas tran vpp0  pp  v(vout)  from=1.8m to=2m
meas tran vmin  min v(vout)  from=2m   to=3m
meas tran vmax  max v(vout)  from=3m   to=4.5m
meas tran vend  avg v(vout)  from=4.3m to=4.5m
meas tran vr    avg v(vrefs) from=1.8m to=2m
let undershoot_mv = (v0 - vmin) * 1000
let overshoot_mv = (vmax - vend) * 1000

* lowest point: MP's current has caught up with the load's
let dvdt = deriv(v(vout))
meas tran tc when dvdt=0 rise=1 from=2.0005m to=3m
let t_catch_us = (tc - 2m) * 1e6

* settled, regulated start and end only
if abs(v0 - vr) < 0.05 and abs(vend - vr) < 0.05 and vpp0 < 1e-3
  print undershoot_mv overshoot_mv t_catch_us
end

* ---- curves -------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout) v(vrefs)
.endc
.end
