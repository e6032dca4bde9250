* ------------------------------------------------------------------------------------
* op.sp                      Operating windows of the error amplifier at 10 uA
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 iload=10u cload=50p

* ---- the regulator, blocks placed here so that lean_ea's inner nets can be probed -----
VIN    vin  0  pwl(0 0 100u {vdd})
XIREF  vin 0 vbp vcp vbn vcn lean_iref
XEA    vin 0 vref vout vbp vcp vbn vcn t4 t3 t2 t1 t0 g vout lean_ea
XPASS  vin 0 vref vbn g vout lean_pass
IL     vout 0  pwl(0 0 150u 0 250u {iload})

* thermal voltage of the run as a node
BUT    ut   0  V = 8.617333e-5 * (temper + 273.15)
RUT    ut   0  1meg

* ---- measurement --------------------------------------------------------------------
.control
tran 2u 3m
meas tran vs    avg v(xea.xota.s)  from=2.5m to=3m
meas tran vfp   avg v(xea.fp)      from=2.5m to=3m
meas tran vfn   avg v(xea.fn)      from=2.5m to=3m
meas tran vo1   avg v(xea.o1)      from=2.5m to=3m
meas tran vx1   avg v(xea.xota.x1) from=2.5m to=3m
meas tran vx2   avg v(xea.xota.x2) from=2.5m to=3m
meas tran vnd   avg v(xea.xota.nd) from=2.5m to=3m
meas tran vg    avg v(g)           from=2.5m to=3m
meas tran vtop  avg v(vin)         from=2.5m to=3m
meas tran vr    avg v(vref)        from=2.5m to=3m
meas tran vo    avg v(vout)        from=2.5m to=3m
meas tran utv   avg v(ut)          from=2.5m to=3m
let floor = 4 * utv + 0.03

* folding nodes, pair source, mirror and its cascode, O1 between its two cascodes
let fold_margin_mv = (min(vfp, vfn) - floor) * 1000
let pair_margin_mv = (vs - max(vfp, vfn) - floor) * 1000
let s_vref_mv = (vs - vr) * 1000
let mirror_margin_mv = (vtop - max(vx1, vx2) - floor) * 1000
let o1_margin_mv = (min(vx2 - vo1, vo1 - vfn) - floor) * 1000
let g_top_mv = (vtop - vg) * 1000

* the tail under VIN, the diode-side cascode MC2 from FP to ND
let tail_margin_mv = (vtop - vs - floor) * 1000
let casc_margin_mv = (vnd - vfp - floor) * 1000

* a loop that does not regulate has no windows to report
if abs(vo - vr) < 0.02
  print fold_margin_mv pair_margin_mv s_vref_mv mirror_margin_mv o1_margin_mv g_top_mv
  print tail_margin_mv casc_margin_mv
end
.endc
.end
