* ------------------------------------------------------------------------------------
* offset.sp                  Untrimmed VOUT - VREF at 10 uA, code 0
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=10u cload=50p
.include reading.inc
.control
tran 1u 3m
meas tran vavg avg v(vout) from=2.5m to=3m
meas tran vpp pp v(vout) from=2.5m to=3m
meas tran vr avg v(vrefs) from=2.5m to=3m
let vos_mv = (vavg - vr) * 1000
if vpp < 1e-3
  print vos_mv
end
.endc
.end
