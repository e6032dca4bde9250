* LEAN startup: VIN ramps from 0 V to {vdd} in {tramp}, no trim, loaded from the start by a
* resistor that draws {iload} at VREF (a load that, like the readout domain, draws nothing at 0 V).
* settle_ms: time from the end of the ramp until VOUT stays within 15 mV of VREF for good;
* a VOUT that never settles prints no value. iref_na: the reference's current at the end
* of the run, read by a bench replica of a VBN unit device (started: nA; stuck: pA).
.include common.inc
.param vref=0.7 iload=10u cload=50p tramp=100u
VIN vin 0 pwl(0 0 {tramp} {vdd})
XDUT vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
RL vout 0 {vref/iload}
* replica of a VBN unit (nfet_01v8 W=2 L=4), drain at VIN through a 0 V ammeter
VREP vin nrep 0
XREP nrep xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the ramp time as a node voltage, for the control block
VTRP trp 0 {tramp}
RTRP trp 0 1meg
.control
tran 2u 19m
let err = abs(v(vout) - v(vrefs))
let tr = v(trp)[0]
meas tran errend avg err from=18.5m to=19m
meas tran tlast when err=0.015 cross=last
meas tran iend avg i(vrep) from=18.5m to=19m
let iref_na = abs(iend) * 1e9
print iref_na
* never settled (still out at the end): no value; tlast is only read when VOUT settled
if errend < 0.015
  let settle_ms = (tlast - tr) * 1000
  if settle_ms < 0
    let settle_ms = 0
  end
  print settle_ms
end
.endc
.end
