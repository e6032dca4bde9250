* ------------------------------------------------------------------------------------
* reading.inc                Settled reading after a VIN ramp
* ------------------------------------------------------------------------------------
VIN   vin   0  pwl(0 0 100u {vdd})

* VSNS tied to VOUT
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo

* load once VIN is up
IL    vout  0  pwl(0 0 150u 0 250u {iload})
