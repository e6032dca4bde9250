* The regulator's settled reading, shared by the reg, offset, op and trim benches: VIN ramps
* from 0 V to {vdd} in 100 us, the load {iload} starts once VIN is up (150 to 250 us), and
* the benches read VOUT over 2.5 to 3 ms of a 3 ms run.
VIN vin 0 pwl(0 0 100u {vdd})
XDUT vin 0 vref vout vout t4 t3 t2 t1 t0 lean_ldo
IL vout 0 pwl(0 0 150u 0 250u {iload})
