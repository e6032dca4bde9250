* ------------------------------------------------------------------------------------
* iq.sp                      Quiescent current with no load
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 cload=50p

* ---- stimulus -----------------------------------------------------------------------
VIN   vin   0  pwl(0 0 100u {vdd})
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo

* ---- measurement --------------------------------------------------------------------
.control
tran 2u 6m
meas tran iin   avg i(vin)   from=5m to=6m
meas tran vavg  avg v(vout)  from=5m to=6m
meas tran vpp   pp  v(vout)  from=5m to=6m
meas tran vr    avg v(vrefs) from=5m to=6m
let iq_na = abs(iin) * 1e9
let dv_mv = abs(vavg - vr) * 1000
let pp_mv = vpp * 1000
print dv_mv pp_mv

* IQ is printed only with VOUT within 15 mV of VREF and still to 1 mV peak to peak,
* because a loop that is off or still moving does not draw its quiescent current.
if dv_mv < 15
  if pp_mv < 1
    print iq_na
  end
end
.endc
.end
