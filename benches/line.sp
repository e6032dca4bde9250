* LEAN line: line regulation at 10 uA, VOUT peak to peak as VIN steps 0.8, 0.85, 0.9, 0.95,
* 1.0 V (each level held 0.6 ms, 50 us edges, VOUT averaged over its last 0.2 ms).
* VIN is swept over the whole range at every corner, so it does not follow {vdd}.
.include common.inc
.param vref=0.7 iload=10u cload=50p
VIN vin 0 pwl(0 0 100u 0.8 1.2m 0.8 1.25m 0.85 1.8m 0.85 1.85m 0.9 2.4m 0.9 2.45m 0.95
+ 3.0m 0.95 3.05m 1.0 3.6m 1.0)
XDUT vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL vout 0 pwl(0 0 150u 0 250u {iload})
.control
tran 2u 3.6m
meas tran v1 avg v(vout) from=1.0m to=1.2m
meas tran v2 avg v(vout) from=1.6m to=1.8m
meas tran v3 avg v(vout) from=2.2m to=2.4m
meas tran v4 avg v(vout) from=2.8m to=3.0m
meas tran v5 avg v(vout) from=3.4m to=3.6m
meas tran vr avg v(vrefs) from=1.0m to=3.6m
let lv = vector(5)
let lv[0] = v1
let lv[1] = v2
let lv[2] = v3
let lv[3] = v4
let lv[4] = v5
let line_reg_mv = (maximum(lv) - minimum(lv)) * 1000
let err_08_mv = (v1 - vr) * 1000
let err_10_mv = (v5 - vr) * 1000
if abs(err_08_mv) < 50
  if abs(err_10_mv) < 50
    print line_reg_mv err_08_mv err_10_mv
  end
end
.endc
.end
