* LEAN pass: lean_pass alone, its drive at the corner (design-review finding F3).
* MP's gate at 0.15 V, VOUT 0.1 V under VIN: imp_ua is MP's current. The row holds it at
* ss 0 C, 0.8 V, where the headroom is least.
.param vref=0.7
VIN vin 0 {vdd}
VG g 0 0.15
VO vout 0 {vdd - 0.1}
VR vref 0 {vref}
VB vbn 0 0
XDUT vin 0 vref vbn g vout lean_pass
.control
op
let imp_ua = i(vo) * 1e6
print imp_ua
.endc
.end
