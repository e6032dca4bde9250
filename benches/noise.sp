* ------------------------------------------------------------------------------------
* noise.sp                   Output noise, 10 Hz to 10 kHz at 10 uA
* ------------------------------------------------------------------------------------
.include common.inc
* VREF's 1 MOhm is noiseless here: the reference's own noise is not the regulator's.
.param vref=0.7 iload=10u cload=50p rnoisy=0 vrefac=1

* ---- regulator at {iload} -----------------------------------------------------------
VIN   vin   0  {vdd}
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
* The load's current collapses below about 0.1 V, so that no false operating point
* with VOUT pulled below VSS exists. At VOUT = VREF it is {iload} and flat.
BIL   vout  0  I = {iload} * (1 - exp(-max(v(vout), 0) / 0.02))
.nodeset v(vout)={vref}

* ---- measurement --------------------------------------------------------------------
.control
op
let vop = v(vout) - v(vrefs)
let vopa = abs(vop)
print vop
set regulating = 0
if vopa < 0.05
  set regulating = 1
end

* .noise is an estimate: ngspice's devices are silent in transient
noise v(vout) VREFS dec 20 10 10k
let vn_uvrms = onoise_total * 1e6
if $regulating = 1
  print vn_uvrms
end

* ---- curves -------------------------------------------------------------------------
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
