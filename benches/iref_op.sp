* ------------------------------------------------------------------------------------
* iref_op.sp                 lean_iref alone, bias levels and headroom
* ------------------------------------------------------------------------------------

* ---- block and its consumer units ---------------------------------------------------
VIN   vin   0  pwl(0 0 100u {vdd})
XDUT  vin 0 vbp vcp vbn vcn lean_iref

* VBP unit and VBN unit, drains held mid-rail
VDP   dp    0    0.45
XCP   dp  vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VDN   dn    0    0.45
XCN   dn  vbn 0   0   sky130_fd_pr__nfet_01v8     W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCN consumer: VBN unit under an lvt 4/1 cascode
VDNC  dnc   0    0.6
XCC1  dnc vcn nsk 0   sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC2  nsk vbn 0   0   sky130_fd_pr__nfet_01v8     W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCP consumer: VBP unit over an lvt 8/1 cascode
VDPC  dpc   0    0.3
XPC1  psk vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2  dpc vcp psk vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58


* thermal voltage of the run as a node
BUT   ut    0  V = 8.617333e-5 * (temper + 273.15)
RUT   ut    0  1meg

* ---- measurement --------------------------------------------------------------------
.control
tran 2u 4m
meas tran i0       avg i(vdp)        from=3.5m to=4m
meas tran vnsk     avg v(nsk)        from=3.5m to=4m
meas tran vpsk     avg v(psk)        from=3.5m to=4m
meas tran vtop     avg v(vin)        from=3.5m to=4m
meas tran utv      avg v(ut)         from=3.5m to=4m
let i0_na = i0 * 1e9
let floor = 4 * utv + 0.03

* cascode consumers' sinks and sources above 4 U_T + 30 mV
let bias_margin_mv = (min(vnsk, vtop - vpsk) - floor) * 1000
print i0_na bias_margin_mv
.endc
.end
