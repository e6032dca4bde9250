* ------------------------------------------------------------------------------------
* vref.sp                    Current drawn from VREF, regulating
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=10u cload=50p

* ---- the regulator at a steady load ---------------------------------------------------
VIN   vin   0  {vdd}
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
* The load's current collapses below about 0.1 V, so that no false operating point
* with VOUT pulled below VSS exists. At VOUT = VREF it is {iload} and flat.
BIL   vout  0  I = {iload} * (1 - exp(-max(v(vout), 0) / 0.02))
.nodeset v(vout)={vref}

* ---- measurement --------------------------------------------------------------------
.control
op
let vop = abs(v(vout) - v(vrefs))

* current into the VREF pin through the fixture's 1 MOhm, pA
let vref_pa = (v(vrefs) - v(vref)) / 1meg * 1e12
let vref_drop_uv = (v(vrefs) - v(vref)) * 1e6
if vop < 0.05
  print vref_pa vref_drop_uv
end
.endc
.end
