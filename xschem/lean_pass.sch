v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_pass: pass device MP, discharge MDIS (gate on VREF), floor sink IMIN, leak sink MLK} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=VREF}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=VBN}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=G}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP
L=0.45
W=400
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -30 120 -60 {lab=VIN}
C {lab_pin.sym} 120 -60 1 0 {name=lMP_S sig_type=std_logic lab=VIN}
N 80 0 40 0 {lab=G}
C {lab_pin.sym} 40 0 0 0 {name=lMP_G sig_type=std_logic lab=G}
N 120 30 120 60 {lab=VOUT}
C {lab_pin.sym} 120 60 3 0 {name=lMP_D sig_type=std_logic lab=VOUT}
N 120 0 160 0 {lab=VIN}
C {lab_pin.sym} 160 0 0 1 {name=lMP_B sig_type=std_logic lab=VIN}
T {pass: 260 uA at ss 0 C with G at 0.15 V, VSD 0.1 V; L 0.45 leaks 9 nA at tt (VSG = 0) and keeps the gate at 1.5 pF for the load step} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MDIS
L=0.55
W=60
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 -30 540 -60 {lab=VOUT}
C {lab_pin.sym} 540 -60 1 0 {name=lMDIS_S sig_type=std_logic lab=VOUT}
N 500 0 460 0 {lab=VREF}
C {lab_pin.sym} 460 0 0 0 {name=lMDIS_G sig_type=std_logic lab=VREF}
N 540 30 540 60 {lab=VSS}
C {lab_pin.sym} 540 60 3 0 {name=lMDIS_D sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=VOUT}
C {lab_pin.sym} 580 0 0 1 {name=lMDIS_B sig_type=std_logic lab=VOUT}
T {discharge: own well on VOUT, clamps overshoot; 60 um so that its ff 70 C leak (0.14 uA) stays a tenth of MP's; MLK sinks MP's leak} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MIMIN
L=4
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 960 -30 960 -60 {lab=VOUT}
C {lab_pin.sym} 960 -60 1 0 {name=lMIMIN_D sig_type=std_logic lab=VOUT}
N 920 0 880 0 {lab=VBN}
C {lab_pin.sym} 880 0 0 0 {name=lMIMIN_G sig_type=std_logic lab=VBN}
N 960 30 960 60 {lab=VSS}
C {lab_pin.sym} 960 60 3 0 {name=lMIMIN_S sig_type=std_logic lab=VSS}
N 960 0 1000 0 {lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=lMIMIN_B sig_type=std_logic lab=VSS}
T {IMIN: 6 VBN units (30 nA), MP's floor at no load (compensation design point)} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=MPL
L=0.45
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 230 120 200 {lab=VIN}
C {lab_pin.sym} 120 200 1 0 {name=lMPL_S sig_type=std_logic lab=VIN}
N 80 260 40 260 {lab=VIN}
C {lab_pin.sym} 40 260 0 0 {name=lMPL_G sig_type=std_logic lab=VIN}
N 120 290 120 320 {lab=ND}
C {lab_pin.sym} 120 320 3 0 {name=lMPL_D sig_type=std_logic lab=ND}
N 120 260 160 260 {lab=VIN}
C {lab_pin.sym} 160 260 0 1 {name=lMPL_B sig_type=std_logic lab=VIN}
T {leak replica: MP at VSG = 0, one of its 20 fingers} 160 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 520 0 0 {name=MPC
L=0.45
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 490 120 460 {lab=ND}
C {lab_pin.sym} 120 460 1 0 {name=lMPC_S sig_type=std_logic lab=ND}
N 80 520 40 520 {lab=VOUT}
C {lab_pin.sym} 40 520 0 0 {name=lMPC_G sig_type=std_logic lab=VOUT}
N 120 550 120 580 {lab=NL}
C {lab_pin.sym} 120 580 3 0 {name=lMPC_D sig_type=std_logic lab=NL}
N 120 520 160 520 {lab=ND}
C {lab_pin.sym} 160 520 0 1 {name=lMPC_B sig_type=std_logic lab=ND}
T {replica cascode, gate on VOUT, own well: holds ND near VOUT, so MPL's VSD follows MP's} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=MNL
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 230 540 200 {lab=NL}
C {lab_pin.sym} 540 200 1 0 {name=lMNL_D sig_type=std_logic lab=NL}
N 500 260 460 260 {lab=NL}
C {lab_pin.sym} 460 260 0 0 {name=lMNL_G sig_type=std_logic lab=NL}
N 540 290 540 320 {lab=VSS}
C {lab_pin.sym} 540 320 3 0 {name=lMNL_S sig_type=std_logic lab=VSS}
N 540 260 580 260 {lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=lMNL_B sig_type=std_logic lab=VSS}
T {leak mirror diode: lvt 8/4, so NL stays under VOUT at 0.4 V and 70 C and MPC saturates} 580 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 260 0 0 {name=MLK
L=4
W=8
nf=1
mult=21
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 960 230 960 200 {lab=VOUT}
C {lab_pin.sym} 960 200 1 0 {name=lMLK_D sig_type=std_logic lab=VOUT}
N 920 260 880 260 {lab=NL}
C {lab_pin.sym} 880 260 0 0 {name=lMLK_G sig_type=std_logic lab=NL}
N 960 290 960 320 {lab=VSS}
C {lab_pin.sym} 960 320 3 0 {name=lMLK_S sig_type=std_logic lab=VSS}
N 960 260 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=lMLK_B sig_type=std_logic lab=VSS}
T {leak sink, 21 x MNL: MP's leak and 230 nA or more at 70 C, so G stays below VIN; unmatched, so one device with m} 1000 305 0 0 0.2 0.2 {}
