* lean_trim step: VTR from lean_iref (real bias), FP and FN held at {vfold} (folding nodes),
* TRIM pins count the code 0..31 (two's complement v = 0..15, -16..-1) from VIN-level
* pulse sources through 10 kOhm, one code per {tslot}. Prints I(FP)-I(FN) per code, the
* unit current, the step per code over I_u (2 nominal), the sum I(FP)+I(FN) over codes, and
* the steering error (current on the wrong side: leakage and drain-voltage effects).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.9
.param vfold=0.2
.param t0=4m tslot=0.4m tr=1u
* gmin 1e-15: the default 1e-12 S across every junction adds tens of pA at these levels
.option gmin=1e-15
.include build/xschem/lean_iref.spice
.include build/xschem/lean_trim.spice

Vblk vin 0 PWL(0 0 100u {vdd})
X1 vin 0 vbp vcp vbn vcn vtr lean_iref
X2 vin 0 vtr vcp t4 t3 t2 t1 t0 fp fn lean_trim
Vfp fp 0 {vfold}
Vfn fn 0 {vfold}
* code counter: bit i toggles every 2^i slots
V0 s0 0 PULSE(0 {vdd} {t0+1*tslot} {tr} {tr} {1*tslot-tr} {2*tslot})
V1 s1 0 PULSE(0 {vdd} {t0+2*tslot} {tr} {tr} {2*tslot-tr} {4*tslot})
V2 s2 0 PULSE(0 {vdd} {t0+4*tslot} {tr} {tr} {4*tslot-tr} {8*tslot})
V3 s3 0 PULSE(0 {vdd} {t0+8*tslot} {tr} {tr} {8*tslot-tr} {16*tslot})
V4 s4 0 PULSE(0 {vdd} {t0+16*tslot} {tr} {tr} {16*tslot-tr} {32*tslot})
R0 s0 t0 10k
R1 s1 t1 10k
R2 s2 t2 10k
R3 s3 t3 10k
R4 s4 t4 10k

.control
set num_threads=1
let tdeg = 27
save i(Vfp) i(Vfn) vtr
tran 5u 16.9m
let t0 = 4e-3
let ts = 0.4e-3
let dif = vector(32)
let tot = vector(32)
let ifpv = vector(32)
let k = 0
while k < 32
  let ta = t0 + k*ts + 0.3*ts
  let tb = t0 + (k+1)*ts - 0.02*ts
  meas tran ifp avg i(Vfp) from=$&ta to=$&tb
  meas tran ifn avg i(Vfn) from=$&ta to=$&tb
  let dif[k] = ifp - ifn
  let tot[k] = ifp + ifn
  let ifpv[k] = ifp
  let k = k + 1
end
let iu = mean(tot)/32
echo "iu = $&iu"
* per-code output, v = -16..15
let k = 16
while k < 32
  let v = k - 32
  let a = -v
  let d = dif[k]
  echo "idiff_m$&a = $&d"
  let k = k + 1
end
let k = 0
while k < 16
  let d = dif[k]
  echo "idiff_p$&k = $&d"
  let k = k + 1
end
* steps between neighbouring codes, in units of I_u (nominal 2)
let stp = vector(31)
let j = 0
let k = 16
while k < 31
  let stp[j] = (dif[k+1] - dif[k])/iu
  let j = j + 1
  let k = k + 1
end
let stp[j] = (dif[0] - dif[31])/iu
let j = j + 1
let k = 0
while k < 15
  let stp[j] = (dif[k+1] - dif[k])/iu
  let j = j + 1
  let k = k + 1
end
let step_avg = (dif[15] - dif[16])/31/iu
let step_min = minimum(stp)
let step_max = maximum(stp)
let step_pa = (dif[15] - dif[16])/31
let offset0 = dif[0]/iu
let tot_spread = (maximum(tot) - minimum(tot))/mean(tot)
* steering error: I(FP) against (v+16) units of the code's own mean unit current
let err = vector(32)
let k = 0
while k < 32
  let v = k
  if k > 15
    let v = k - 32
  end
  let err[k] = abs(ifpv[k] - (v + 16)*tot[k]/32)/iu
  let k = k + 1
end
let steer_err = maximum(err)
echo "step_pa = $&step_pa"
echo "step_avg_over_iu = $&step_avg"
echo "step_min_over_iu = $&step_min"
echo "step_max_over_iu = $&step_max"
echo "offset_code0_over_iu = $&offset0"
echo "total_spread = $&tot_spread"
echo "steer_err_over_iu = $&steer_err"
.endc
.end
