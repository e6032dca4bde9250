v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_stage2: non-inverting second stage, exponential pull-down on G, Cc1 and Cc2} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=VBP}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=O1}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=G}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MS1A
L=20
W=1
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
N 120 -30 120 -60 {lab=NS}
C {lab_pin.sym} 120 -60 1 0 {name=lMS1A_S sig_type=std_logic lab=NS}
N 80 0 40 0 {lab=O1}
C {lab_pin.sym} 40 0 0 0 {name=lMS1A_G sig_type=std_logic lab=O1}
N 120 30 120 60 {lab=N2}
C {lab_pin.sym} 120 60 3 0 {name=lMS1A_D sig_type=std_logic lab=N2}
N 120 0 160 0 {lab=VIN}
C {lab_pin.sym} 160 0 0 1 {name=lMS1A_B sig_type=std_logic lab=VIN}
T {exponential input, upper half of an L = 40 um stack: VSG 0.2..0.5 V keeps O1 in its window} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MS1B
L=20
W=1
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
N 540 -30 540 -60 {lab=VIN}
C {lab_pin.sym} 540 -60 1 0 {name=lMS1B_S sig_type=std_logic lab=VIN}
N 500 0 460 0 {lab=O1}
C {lab_pin.sym} 460 0 0 0 {name=lMS1B_G sig_type=std_logic lab=O1}
N 540 30 540 60 {lab=NS}
C {lab_pin.sym} 540 60 3 0 {name=lMS1B_D sig_type=std_logic lab=NS}
N 540 0 580 0 {lab=VIN}
C {lab_pin.sym} 580 0 0 1 {name=lMS1B_B sig_type=std_logic lab=VIN}
T {lower half of the input stack} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MS2
L=0.5
W=0.5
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
N 960 -30 960 -60 {lab=N2}
C {lab_pin.sym} 960 -60 1 0 {name=lMS2_D sig_type=std_logic lab=N2}
N 920 0 880 0 {lab=N2}
C {lab_pin.sym} 880 0 0 0 {name=lMS2_G sig_type=std_logic lab=N2}
N 960 30 960 60 {lab=VSS}
C {lab_pin.sym} 960 60 3 0 {name=lMS2_S sig_type=std_logic lab=VSS}
N 960 0 1000 0 {lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=lMS2_B sig_type=std_logic lab=VSS}
T {mirror diode, small so N2's pole keeps up with a load step} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MS3
L=0.5
W=6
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
N 1380 -30 1380 -60 {lab=G}
C {lab_pin.sym} 1380 -60 1 0 {name=lMS3_D sig_type=std_logic lab=G}
N 1340 0 1300 0 {lab=N2}
C {lab_pin.sym} 1300 0 0 0 {name=lMS3_G sig_type=std_logic lab=N2}
N 1380 30 1380 60 {lab=VSS}
C {lab_pin.sym} 1380 60 3 0 {name=lMS3_S sig_type=std_logic lab=VSS}
N 1380 0 1420 0 {lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=lMS3_B sig_type=std_logic lab=VSS}
T {pull-down, 12 x MS2: 30 nA quiescent, x e per 34 mV of O1 dip} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=MS4
L=4
W=24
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
C {lab_pin.sym} 120 200 1 0 {name=lMS4_S sig_type=std_logic lab=VIN}
N 80 260 40 260 {lab=VBP}
C {lab_pin.sym} 40 260 0 0 {name=lMS4_G sig_type=std_logic lab=VBP}
N 120 290 120 320 {lab=G}
C {lab_pin.sym} 120 320 3 0 {name=lMS4_D sig_type=std_logic lab=G}
N 120 260 160 260 {lab=VIN}
C {lab_pin.sym} 160 260 0 1 {name=lMS4_B sig_type=std_logic lab=VIN}
T {pull-up, 6 VBP units (30 nA), uncascoded so G reaches VIN - 3 UT; sets the pull-down base for the load step} 160 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 520 230 520 200 {lab=O1}
C {lab_pin.sym} 520 200 1 0 {name=lCC1_c0 sig_type=std_logic lab=O1}
N 520 290 520 320 {lab=VOUT}
C {lab_pin.sym} 520 320 3 0 {name=lCC1_c1 sig_type=std_logic lab=VOUT}
T {Cc1 outer Miller, 2 x 1.8 pF, bottom plate (c1) on VOUT} 580 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 940 230 940 200 {lab=G}
C {lab_pin.sym} 940 200 1 0 {name=lCC2_c0 sig_type=std_logic lab=G}
N 940 290 940 320 {lab=VOUT}
C {lab_pin.sym} 940 320 3 0 {name=lCC2_c1 sig_type=std_logic lab=VOUT}
T {Cc2 inner Miller, 1.0 pF, bottom plate on VOUT} 1000 305 0 0 0.2 0.2 {}
