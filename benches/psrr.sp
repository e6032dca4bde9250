* ------------------------------------------------------------------------------------
* psrr.sp                    Supply rejection, 1 Hz to 10 MHz
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=10u cload=50p

* ---- ripple on VIN ------------------------------------------------------------------
* VIN is ideal: the rejection is VOUT over the ripple at the VIN pin, which a source
* impedance in series would not change.
VIN   vin   0  dc {vdd} ac 1
XDUT  vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
* The load's current collapses below about 0.1 V, so that no false operating point
* with VOUT pulled below VSS exists. At VOUT = VREF it is {iload} and flat.
BIL   vout  0  I = {iload} * (1 - exp(-max(v(vout), 0) / 0.02))
.nodeset v(vout)={vref}

* ---- operating point ----------------------------------------------------------------
.control
op
let vop = v(vout) - v(vrefs)
let vopa = abs(vop)
print vop
* kept as a variable, as vectors do not survive into the ac plot
set regulating = 0
if vopa < 0.05
  set regulating = 1
end

* ---- rejection ----------------------------------------------------------------------
ac dec 40 1 10meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_100hz_db find rejection at=100
meas ac psrr_1khz_db  find rejection at=1k
meas ac psrr_10khz_db find rejection at=10k

* least rejection over the range, and where
let n = length(rejection)
let k = 0
let psrr_worst_db = 1000
let psrr_worst_khz = 0
while k < n
  if rejection[k] < psrr_worst_db
    let psrr_worst_db = rejection[k]
    let psrr_worst_khz = real(frequency[k]) / 1000
  end
  let k = k + 1
end

if $regulating = 1
  print psrr_100hz_db psrr_1khz_db psrr_10khz_db psrr_worst_db psrr_worst_khz
end

* ---- curves -------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
