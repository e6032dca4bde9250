* LEAN step: load 1 uA -> 200 uA in 100 us, held, and back in 100 us, settled first.
* undershoot_mv: settled VOUT at 1 uA minus the lowest VOUT during the rise and hold.
* overshoot_mv: highest VOUT after the fall minus VOUT settled at 1 uA again (the project's row).
* t_catch_us: time from the start of the rise to VOUT's lowest point, where MP's current
* has caught up with the load's (design-review finding F2).
.include common.inc
.param vref=0.7 cload=50p
VIN vin 0 pwl(0 0 100u {vdd})
XDUT vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL vout 0 pwl(0 0 150u 0 250u 1u 2m 1u 2.1m 200u 3m 200u 3.1m 1u 4.5m 1u)
.control
tran 0.2u 4.5m
meas tran v0 avg v(vout) from=1.8m to=2m
meas tran vmin min v(vout) from=2m to=3m
meas tran vmax max v(vout) from=3m to=4.5m
meas tran vend avg v(vout) from=4.3m to=4.5m
let undershoot_mv = (v0 - vmin) * 1000
let overshoot_mv = (vmax - vend) * 1000
* VOUT's lowest point: from there MP's current (less what MDIS sinks) has caught up with
* the load's
let dvdt = deriv(v(vout))
meas tran tc when dvdt=0 rise=1 from=2.0005m to=3m
let t_catch_us = (tc - 2m) * 1e6
meas tran vpp0 pp v(vout) from=1.8m to=2m
meas tran vr avg v(vrefs) from=1.8m to=2m
* the settled start and end must be regulated ones: within 50 mV of VREF, the start still
if abs(v0 - vr) < 0.05
  if abs(vend - vr) < 0.05 and vpp0 < 1e-3
    print undershoot_mv overshoot_mv t_catch_us
  end
end
.endc
.end
