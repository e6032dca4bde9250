* ------------------------------------------------------------------------------------
* leak.sp                    MP's leak against the floors on VOUT
* ------------------------------------------------------------------------------------
.param vref=0.4

* ---- lean_pass with MP held off ------------------------------------------------------
* G sits at VIN and VOUT is held at VREF by the bench. The holding source then carries
* the floors' sinks less MP's leak: positive while the sinks take the leak, as they must
* for the loop to hold G below VIN with no load.
VIN   vin   0  pwl(0 0 100u {vdd})
XIREF vin 0 vbp vcp vbn vcn lean_iref
XDUT  vin 0 vref vbn vin vout lean_pass
VOUT  vout  0  {vref}
VREF  vref  0  {vref}

* ---- measurement --------------------------------------------------------------------
.control
tran 5u 3m
meas tran ihold avg i(vout) from=2.5m to=3m
meas tran ivin  avg i(vin)  from=2.5m to=3m
* current into the holding source is positive in ngspice: the sinks' surplus is its negative
let balance_na = -ihold * 1e9
let vin_na = -ivin * 1e9
print balance_na vin_na
.endc
.end
