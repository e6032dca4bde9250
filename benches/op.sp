* LEAN op: the error amplifier's windows at 10 uA, VREF {vref}, from a VIN ramp
* (design-review finding F6). Inner nets are probed as in the schematic.
*   fold_margin_mv: the lower folding node, FP or FN, above 4 U_T + 30 mV
*   pair_margin_mv: the pair's source S above the higher folding node, less 4 U_T + 30 mV
*   s_vref_mv:      S - VREF (the source-well junction of M1B is forward biased when positive)
*   o1_top_mv:      VIN - O1, less 4 U_T + 30 mV (the lvt mirror output's saturation)
*   g_top_mv:       VIN - G (MP's gate drive)
.include common.inc
.param vref=0.7 iload=10u cload=50p
.include reading.inc
* the thermal voltage at the run's temperature, as a node
BUT ut 0 V = 8.617333e-5 * (temper + 273.15)
RUT ut 0 1meg
.control
tran 2u 3m
meas tran vs avg v(xdut.xea.xota.s) from=2.5m to=3m
meas tran vfp avg v(xdut.xea.fp) from=2.5m to=3m
meas tran vfn avg v(xdut.xea.fn) from=2.5m to=3m
meas tran vo1 avg v(xdut.xea.o1) from=2.5m to=3m
meas tran vg avg v(xdut.g) from=2.5m to=3m
meas tran vin_ avg v(vin) from=2.5m to=3m
meas tran vr avg v(vref) from=2.5m to=3m
meas tran utv avg v(ut) from=2.5m to=3m
let floor = 4 * utv + 0.03
let fold_margin_mv = (min(vfp, vfn) - floor) * 1000
let pair_margin_mv = (vs - max(vfp, vfn) - floor) * 1000
let s_vref_mv = (vs - vr) * 1000
let o1_top_mv = (vin_ - vo1 - floor) * 1000
let g_top_mv = (vin_ - vg) * 1000
print fold_margin_mv pair_margin_mv s_vref_mv o1_top_mv g_top_mv
.endc
.end
