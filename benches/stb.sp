* ------------------------------------------------------------------------------------
* stb.sp                     Loop gain, phase margin and gain margin
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=1u cload=50p

* ---- loop broken at VSNS ------------------------------------------------------------
VIN   vin   0  {vdd}
XDUT  vin 0 vref vout vsn t4 t3 t2 t1 t0 lean_ldo
VAC   vsn   vout  dc 0 ac 1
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

* ---- loop gain ----------------------------------------------------------------------
ac dec 40 0.01 100meg
let t = -v(vout) / v(vsn)
let mag = db(t)
let ph = 180 / pi * cph(t)

* phase margin: the smallest over every unity crossing
let n = length(mag)
let k = 1
let ncross = 0
let pm_worst = 1000
let first_f = 0
while k < n
  if mag[k-1] >= 0
    if mag[k] < 0
      let ncross = ncross + 1
      let pmk = 180 + ph[k]
      if pmk < pm_worst
        let pm_worst = pmk
      end
      if first_f = 0
        let first_f = k
      end
    end
  end
  if mag[k-1] < 0
    if mag[k] >= 0
      let ncross = ncross + 1
    end
  end
  let k = k + 1
end

* gain margin: the smallest at each -180 degree crossing above the first unity crossing
let gm_worst = 1000
let k = first_f + 1
while k < n
  if ph[k-1] > -180
    if ph[k] <= -180
      let gmk = -mag[k]
      if gmk < gm_worst
        let gm_worst = gmk
      end
    end
  end
  let k = k + 1
end

* ---- figures ------------------------------------------------------------------------
let fu_hz = real(frequency[first_f])
let pm_deg = pm_worst
let gm_db = gm_worst
let n_cross = ncross
let dc_gain_db = mag[0]
* only a loop around a regulating op, crossing unity, has a margin
if $regulating = 1
  if ncross > 0
    print pm_deg gm_db fu_hz n_cross dc_gain_db
  end
end

* ---- curves -------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata loop.txt mag ph
.endc
.end
