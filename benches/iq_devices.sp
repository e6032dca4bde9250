* ------------------------------------------------------------------------------------
* iq_devices.sp              Quiescent current by device, no load
* ------------------------------------------------------------------------------------
.include common.inc
.param vref=0.7 cload=50p

* ---- regulator, wired as lean_ldo ------------------------------------------------------
* VSNS tied to VOUT at the load
VIN   vin   0  pwl(0 0 100u {vdd})
XIREF vin 0 vbp vcp vbn vcn lean_iref
XEA   vin 0 vref vout vbp vcp vbn vcn t4 t3 t2 t1 t0 g vout lean_ea
XPASS vin 0 vref vbn g vout lean_pass

* Device currents need the schematic's device names (signoff sim --schematic).
.save i(vin) v(vout) v(vrefs)
+ @m.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xpass.xmimin.msky130_fd_pr__nfet_01v8[id]
+ @m.xpass.xmlk.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xpass.xmdis.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xpass.xmpl.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xs2.xma1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xea.xs2.xma2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xea.xs2.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xs2.xmup0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xs2.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xota.xmt0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xota.xml1a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xota.xml2a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xea.xtrim.xmleg0.msky130_fd_pr__pfet_01v8_lvt[id]

* ---- measurement --------------------------------------------------------------------
* Each current is read at the end of a 6 ms settled run, in nA, drawn from VIN or sunk
* from VOUT. Stage 2 draws through MA1 and MA2 (its tail), the three pull-up copies, MPB
* and the sense MPS; lean_ota through its two tail devices and the two mirror halves;
* lean_iref is what is left.
.control
tran 2u 6m
meas tran iin   avg i(vin)  from=5m to=6m
meas tran vavg  avg v(vout) from=5m to=6m
meas tran vpp   pp  v(vout) from=5m to=6m
meas tran vr    avg v(vrefs) from=5m to=6m
meas tran imp   find @m.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[id]   at=6m
meas tran imin  find @m.xpass.xmimin.msky130_fd_pr__nfet_01v8[id]    at=6m
meas tran imlk  find @m.xpass.xmlk.msky130_fd_pr__nfet_01v8_lvt[id] at=6m
meas tran imdis find @m.xpass.xmdis.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran impl  find @m.xpass.xmpl.msky130_fd_pr__pfet_01v8_lvt[id]  at=6m
meas tran ima1  find @m.xea.xs2.xma1.msky130_fd_pr__nfet_01v8_lvt[id] at=6m
meas tran ima2  find @m.xea.xs2.xma2.msky130_fd_pr__nfet_01v8_lvt[id] at=6m
meas tran imps  find @m.xea.xs2.xmps.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran imup  find @m.xea.xs2.xmup0.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran impb  find @m.xea.xs2.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran imt   find @m.xea.xota.xmt0.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran iml1  find @m.xea.xota.xml1a.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran iml2  find @m.xea.xota.xml2a.msky130_fd_pr__pfet_01v8_lvt[id] at=6m
meas tran ileg  find @m.xea.xtrim.xmleg0.msky130_fd_pr__pfet_01v8_lvt[id] at=6m

let iq_na     = abs(iin) * 1e9
let mp_na     = abs(imp) * 1e9
let imin_na   = abs(imin) * 1e9
let sink_na   = abs(imlk) * 1e9
let mdis_na   = abs(imdis) * 1e9
let replica_na = abs(impl) * 1e9
let stage2_na = (abs(ima1) + abs(ima2) + 3 * abs(imup) + abs(impb) + abs(imps)) * 1e9
let ota_na    = (2 * abs(imt) + abs(iml1) + abs(iml2)) * 1e9
let leg_na    = abs(ileg) * 1e9
let iref_na   = iq_na - mp_na - replica_na - stage2_na - ota_na - leg_na
let dv_mv = abs(vavg - vr) * 1000
let pp_mv = vpp * 1000
print dv_mv pp_mv
if dv_mv < 15
  if pp_mv < 1
    print iq_na mp_na imin_na sink_na mdis_na replica_na stage2_na ota_na leg_na iref_na
  end
end
.endc
.end
