* ------------------------------------------------------------------------------------
* common.inc                 Reference, trim pins and load for the benches
* ------------------------------------------------------------------------------------
.include ../spice/lean_ldo.spice
.param trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.param vrefac=0 rnoisy=1

* ---- reference ----------------------------------------------------------------------
* VREF is fed through 1 MOhm to stand for the output of a picoampere reference.
VREFS  vrefs  0     dc {vref} ac {vrefac}
RREF   vrefs  vref  r=1meg noisy={rnoisy}

* ---- trim pins ----------------------------------------------------------------------
* code 0 unless set
VT4    t4s    0     pwl(0 0 1u {trim4*vdd})
VT3    t3s    0     pwl(0 0 1u {trim3*vdd})
VT2    t2s    0     pwl(0 0 1u {trim2*vdd})
VT1    t1s    0     pwl(0 0 1u {trim1*vdd})
VT0    t0s    0     pwl(0 0 1u {trim0*vdd})
RT4    t4s    t4    10k
RT3    t3s    t3    10k
RT2    t2s    t2    10k
RT1    t1s    t1    10k
RT0    t0s    t0    10k

* ---- load ---------------------------------------------------------------------------
CL     vout   0     {cload}
