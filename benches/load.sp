* LEAN load: load regulation, VOUT peak to peak over a staircase of loads from 1 uA to 200 uA
* (each level held 0.6 ms, settled VOUT averaged over its last 0.2 ms), after a VIN ramp.
.include common.inc
.param vref=0.7 cload=50p
VIN vin 0 pwl(0 0 100u {vdd})
XDUT vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL vout 0 pwl(0 0 150u 0 200u 1u 1.5m 1u 1.55m 3u 2.1m 3u 2.15m 10u 2.7m 10u 2.75m 30u
+ 3.3m 30u 3.35m 60u 3.9m 60u 3.95m 100u 4.5m 100u 4.55m 150u 5.1m 150u 5.15m 200u 5.7m 200u)
.control
tran 2u 5.7m
meas tran v1 avg v(vout) from=1.3m to=1.5m
meas tran v2 avg v(vout) from=1.9m to=2.1m
meas tran v3 avg v(vout) from=2.5m to=2.7m
meas tran v4 avg v(vout) from=3.1m to=3.3m
meas tran v5 avg v(vout) from=3.7m to=3.9m
meas tran v6 avg v(vout) from=4.3m to=4.5m
meas tran v7 avg v(vout) from=4.9m to=5.1m
meas tran v8 avg v(vout) from=5.5m to=5.7m
meas tran vr avg v(vrefs) from=1.3m to=5.7m
let lv = vector(8)
let lv[0] = v1
let lv[1] = v2
let lv[2] = v3
let lv[3] = v4
let lv[4] = v5
let lv[5] = v6
let lv[6] = v7
let lv[7] = v8
let load_reg_mv = (maximum(lv) - minimum(lv)) * 1000
let err_1u_mv = (v1 - vr) * 1000
let err_200u_mv = (v8 - vr) * 1000
* printed only while VOUT regulates: within 50 mV of VREF at both ends
if abs(err_1u_mv) < 50
  if abs(err_200u_mv) < 50
    print load_reg_mv err_1u_mv err_200u_mv
  end
end
.endc
.end
