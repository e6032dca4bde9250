* Shared bench fixture of the LEAN regulator: the DUT, its reference, trim pins and load.
* VREF comes through 1 MOhm (a picoampere reference's output). TRIM pins are driven from
* VIN-level sources through 10 kOhm with 1 us edges; code 0 unless a bench sets trim4..trim0
* (0 or 1). VSNS is tied to VOUT at the load (the stb bench breaks the loop there).
.include ../spice/lean_ldo.spice
.param trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
VREFS vrefs 0 dc {vref} ac {vrefac}
.param vrefac=0
RREF vrefs vref r=1meg noisy={rnoisy}
.param rnoisy=1
VT4 t4s 0 pwl(0 0 1u {trim4*vdd})
VT3 t3s 0 pwl(0 0 1u {trim3*vdd})
VT2 t2s 0 pwl(0 0 1u {trim2*vdd})
VT1 t1s 0 pwl(0 0 1u {trim1*vdd})
VT0 t0s 0 pwl(0 0 1u {trim0*vdd})
RT4 t4s t4 10k
RT3 t3s t3 10k
RT2 t2s t2 10k
RT1 t1s t1 10k
RT0 t0s t0 10k
CL vout 0 {cload}
