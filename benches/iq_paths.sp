* ------------------------------------------------------------------------------------
* iq_paths.sp                Quiescent current by block, no load
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 cload=50p

* ---- supply, one ammeter a block ---------------------------------------------------
VIN vin 0 pwl(0 0 100u {vdd})
VIREF vin vin_iref 0
VIEA vin vin_ea 0
VIPASS vin vin_pass 0

* ---- regulator, wired as lean_ldo --------------------------------------------------
* VSNS tied to VOUT at the load
XIREF vin_iref 0 vbp vcp vbn vcn lean_iref
XEA vin_ea 0 vref vout vbp vcp vbn vcn t4 t3 t2 t1 t0 g vout lean_ea
XPASS vin_pass 0 vref vbn g vout lean_pass

* ---- settled reading ---------------------------------------------------------------
* The shares are printed signed (drawn from VIN is positive), so they add to iq_na. Nothing
* is printed unless VOUT is within 15 mV of VREF and still to 1 mV, as in the iq bench.
.control
tran 2u 6m
meas tran iin avg i(vin) from=5m to=6m
meas tran iiref avg i(viref) from=5m to=6m
meas tran iea avg i(viea) from=5m to=6m
meas tran ipass avg i(vipass) from=5m to=6m
meas tran vavg avg v(vout) from=5m to=6m
meas tran vpp pp v(vout) from=5m to=6m
meas tran vr avg v(vrefs) from=5m to=6m
let iq_na = abs(iin) * 1e9
let iref_na = iiref * 1e9
let ea_na = iea * 1e9
let pass_na = ipass * 1e9
let dv_mv = abs(vavg - vr) * 1000
let pp_mv = vpp * 1000
print dv_mv pp_mv
if dv_mv < 15
  if pp_mv < 1
    print iq_na iref_na ea_na pass_na
  end
end
.endc
.end
