* lean_iref operating point at one corner: every output loaded by its consumer unit.
* Run from the repository root: ngspice -b benches/blocks/iref_op.sp
* (benches/blocks/run.py substitutes the corner, temperature and VIN).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.9
* gmin 1e-15: the default 1e-12 S across every junction adds tens of pA at these levels
.option gmin=1e-15
.include build/xschem/lean_iref.spice

* VIN for the block through its own meter; consumers on a separate rail of the same value
Vblk vin 0 PWL(0 0 100u {vdd})
Vld vld 0 PWL(0 0 100u {vdd})
X1 vin 0 vbp vcp vbn vcn vtr lean_iref

* VBP unit: pfet_01v8_lvt 4/4, drain held at 0.45 V
Vdp dp 0 0.45
Xcp dp vbp vld vld sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN unit: nfet_01v8 2/4, drain held at 0.45 V
Vdn dn 0 0.45
Xcn dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCN consumer: VBN unit sink under an nfet_01v8_lvt 4/1 cascode, drain held at 0.6 V
Vdnc dnc 0 0.6
Xcc1 dnc vcn nsk 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcc2 nsk vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCP consumer: VBP unit source over a pfet_01v8_lvt 8/1 cascode, drain held at 0.3 V
Vdpc dpc 0 0.3
Xpc1 psk vbp vld vld sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpc2 dpc vcp psk vld sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VTR is made in lean_trim (lean_ea); here it only ties the unused pin
Rtr vtr 0 1g
* bulk-driven input device of lean_ota (pfet_01v8 200/0.5, nf=20), fed I0 by a VBP unit:
* bulk 0.7 V, gate 0 V, drain 0.2 V; its g_mb is read from the model
Vbk bk 0 0.7
Vdb db 0 0.2
Xbt bs vbp vld vld sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd db 0 bs bk sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=20 ad=29 as=31.9 pd=221.6 ps=243.8

.control
set num_threads=1
let tdeg = 27
save vin vbp vcp vbn vcn nsk psk bs x1.y x1.yp i(Vblk) i(Vdp) i(Vdn) i(Vdb) x1.z x1.x x1.ga
save @m.xbd.msky130_fd_pr__pfet_01v8[gmbs]
tran 2u 4m
let n = length(time) - 1
let ut = 8.617333e-5*(tdeg + 273.15)
let vin_v = v(vin)[n]
let i0_vbp = i(Vdp)[n]
let i0_vbn = -i(Vdn)[n]
let i_total = -i(Vblk)[n]
* start-up branch at the last time point: injector MSI plus Z pull-up MSU
let i_start = abs(@m.x1.xmsi.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xmsu.msky130_fd_pr__pfet_01v8_lvt[id])
let vbp_v = v(vbp)[n]
let vbn_v = v(vbn)[n]
let vcn_v = v(vcn)[n]
let vcp_v = v(vcp)[n]
let v_nsk = v(nsk)[n]
let v_psk = v(vin)[n] - v(psk)[n]
let v_floor = 4*ut + 0.03
let v_x = v(x1.x)[n]
let v_ga = v(x1.ga)[n]
let v_z = v(x1.z)[n]
let i_bd = i(Vdb)[n]
let gmb = @m.xbd.msky130_fd_pr__pfet_01v8[gmbs][n]
echo "vin = $&vin_v"
echo "i0_vbp = $&i0_vbp"
echo "i0_vbn = $&i0_vbn"
echo "i_total = $&i_total"
echo "i_startup = $&i_start"
echo "vbp = $&vbp_v"
echo "vbn = $&vbn_v"
echo "vcn = $&vcn_v"
echo "vcp = $&vcp_v"
echo "vcn_node = $&v_nsk"
echo "vcp_node = $&v_psk"
echo "node_floor = $&v_floor"
echo "scm_vx = $&v_x"
echo "scm_ga = $&v_ga"
echo "startup_z = $&v_z"
let v_y = v(x1.y)[n]
let v_yp = v(vin)[n]-v(x1.yp)[n]
echo "leg_y = $&v_y"
echo "leg_yp = $&v_yp"
echo "i_bulkdriven = $&i_bd"
echo "gmb = $&gmb"
.endc
.end
