* ------------------------------------------------------------------------------------
* pass.sp                    lean_pass alone, drive of MP
* ------------------------------------------------------------------------------------
.param vref=0.7

* ---- bias ---------------------------------------------------------------------------
* gate 0.15 V, VSD 0.1 V
VIN   vin   0  {vdd}
VG    g     0  0.15
VO    vout  0  {vdd - 0.1}
VR    vref  0  {vref}

* VBN at 0 V turns IMIN off, so that the current in VO is MP's.
VB    vbn   0  0
XDUT  vin 0 vref vbn g vout lean_pass

* ---- measurement --------------------------------------------------------------------
.control
op
let imp_ua = i(vo) * 1e6
print imp_ua
.endc
.end
