* ------------------------------------------------------------------------------------
* iref_start.sp              lean_iref alone, start-up from a VIN ramp
* ------------------------------------------------------------------------------------
.param tramp=100u

* ---- block and its consumer units ---------------------------------------------------
VIN   vin   0  pwl(0 0 {tramp} {vdd})
XDUT  vin 0 vbp vcp vbn vcn lean_iref

* each output carries its consumer unit on the same ramping rail
VDP   dp    0    0
XCP   dp  vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VDN   vin   dn   0
XCN   dn  vbn 0   0   sky130_fd_pr__nfet_01v8     W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC1  vin vcn nsk 0   sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC2  nsk vbn 0   0   sky130_fd_pr__nfet_01v8     W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1  psk vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2  0   vcp psk vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- measurement --------------------------------------------------------------------
.control
tran 5u 14m
meas tran iref      avg i(vdn) from=13.5m to=14m
meas tran ivbp      avg i(vdp) from=13.5m to=14m
let iref_na = iref * 1e9
let ivbp_na = ivbp * 1e9

* started: both replicas carry nA and agree within 20 %; stuck: pA
print iref_na ivbp_na
.endc
.end
