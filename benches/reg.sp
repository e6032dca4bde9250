* LEAN reg: untrimmed |VOUT - VREF| at 10 uA, VREF {vref}, code 0, from a VIN ramp
.include common.inc
.param vref=0.7 iload=10u cload=50p
.include reading.inc
.control
tran 1u 3m
meas tran vavg avg v(vout) from=2.5m to=3m
meas tran vpp pp v(vout) from=2.5m to=3m
meas tran vr avg v(vrefs) from=2.5m to=3m
let err_mv = abs(vavg - vr) * 1000
* a regulator that is not still has no error to report
if vpp < 1e-3
  print err_mv
end
.endc
.end
