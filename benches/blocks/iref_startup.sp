* lean_iref start-up: VIN ramps from 0 V to {vdd} in {tramp}; every output carries its
* consumer unit. startup_ref is the reference current read through a VBN unit replica
* at the end; t_start is when that replica first reaches 90 % of its final value.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.9
.param tramp=100u
* gmin 1e-15: the default 1e-12 S across every junction adds tens of pA at these levels
.option gmin=1e-15
.include build/xschem/lean_iref.spice

Vblk vin 0 PWL(0 0 {tramp} {vdd})
X1 vin 0 vbp vcp vbn vcn vtr lean_iref
* consumers on the same ramping rail (each output sees its real load during start-up)
Vdp dp 0 0
Xcp dp vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdn vin dn 0
Xcn dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcc1 vin vcn nsk 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcc2 nsk vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc1 psk vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpc2 0 vcp psk vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VTR is made in lean_trim (lean_ea); here it only ties the unused pin
Rtr vtr 0 1g

.control
set num_threads=1
let tdeg = 27
save vin vbp vbn vcn vcp x1.z i(Vdn) i(Vdp) i(Vblk)
let tstop = 4.1e-3
tran 5u $&tstop
let n = length(time) - 1
let startup_ref = i(Vdn)[n]
let i0_vbp = i(Vdp)[n]
* I(VIN) less the two replicas: the block plus its cascode loads
let i_total = -i(Vblk)[n] - i0_vbp - startup_ref
let thr = 0.9*startup_ref
meas tran t_start when i(Vdn)=$&thr rise=1
let vz = v(x1.z)[n]
echo "startup_ref = $&startup_ref"
echo "i0_vbp = $&i0_vbp"
echo "i_vin_rest = $&i_total"
echo "t_start = $&t_start"
echo "startup_z = $&vz"
.endc
.end
