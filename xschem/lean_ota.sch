v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_ota: bulk-driven pfet_01v8 pair into an NMOS folded cascode, lvt PMOS mirror load} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=INP}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=INN}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=VBP}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=VBN}
C {iopin.sym} -160 -80 0 0 {name=p7 lab=VCN}
C {iopin.sym} -160 -60 0 0 {name=p8 lab=FP}
C {iopin.sym} -160 -40 0 0 {name=p9 lab=FN}
C {iopin.sym} -160 -20 0 0 {name=p10 lab=O1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MT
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -30 120 -60 {lab=VIN}
C {lab_pin.sym} 120 -60 1 0 {name=lMT_S sig_type=std_logic lab=VIN}
N 80 0 40 0 {lab=VBP}
C {lab_pin.sym} 40 0 0 0 {name=lMT_G sig_type=std_logic lab=VBP}
N 120 30 120 60 {lab=S}
C {lab_pin.sym} 120 60 3 0 {name=lMT_D sig_type=std_logic lab=S}
N 120 0 160 0 {lab=VIN}
C {lab_pin.sym} 160 0 0 1 {name=lMT_B sig_type=std_logic lab=VIN}
T {tail: 2 VBP units (10 nA); lvt keeps VSD near 0.15 V at ss 0 C, 0.8 V} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M1B
L=0.5
W=400
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 540 -30 540 -60 {lab=S}
C {lab_pin.sym} 540 -60 1 0 {name=lM1B_S sig_type=std_logic lab=S}
N 500 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=lM1B_G sig_type=std_logic lab=VSS}
N 540 30 540 60 {lab=FN}
C {lab_pin.sym} 540 60 3 0 {name=lM1B_D sig_type=std_logic lab=FN}
N 540 0 580 0 {lab=INP}
C {lab_pin.sym} 580 0 0 1 {name=lM1B_B sig_type=std_logic lab=INP}
T {input, well on INP (VREF): W/L 800 puts S at 0.46..0.63 V with gates on VSS; 200 um2 for matching} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M2B
L=0.5
W=400
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 960 -30 960 -60 {lab=S}
C {lab_pin.sym} 960 -60 1 0 {name=lM2B_S sig_type=std_logic lab=S}
N 920 0 880 0 {lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=lM2B_G sig_type=std_logic lab=VSS}
N 960 30 960 60 {lab=FP}
C {lab_pin.sym} 960 60 3 0 {name=lM2B_D sig_type=std_logic lab=FP}
N 960 0 1000 0 {lab=INN}
C {lab_pin.sym} 1000 0 0 1 {name=lM2B_B sig_type=std_logic lab=INN}
T {input, well on INN (VSNS), own n-well; same as M1B} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MN1
L=20
W=20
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
N 1380 -30 1380 -60 {lab=FN}
C {lab_pin.sym} 1380 -60 1 0 {name=lMN1_D sig_type=std_logic lab=FN}
N 1340 0 1300 0 {lab=VBN}
C {lab_pin.sym} 1300 0 0 0 {name=lMN1_G sig_type=std_logic lab=VBN}
N 1380 30 1380 60 {lab=VSS}
C {lab_pin.sym} 1380 60 3 0 {name=lMN1_S sig_type=std_logic lab=VSS}
N 1380 0 1420 0 {lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=lMN1_B sig_type=std_logic lab=VSS}
T {fold sink, 2 VBN units (10 nA); 400 um2: its mismatch refers to the input through gm/gmb} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MN2
L=20
W=20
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
N 120 230 120 200 {lab=FP}
C {lab_pin.sym} 120 200 1 0 {name=lMN2_D sig_type=std_logic lab=FP}
N 80 260 40 260 {lab=VBN}
C {lab_pin.sym} 40 260 0 0 {name=lMN2_G sig_type=std_logic lab=VBN}
N 120 290 120 320 {lab=VSS}
C {lab_pin.sym} 120 320 3 0 {name=lMN2_S sig_type=std_logic lab=VSS}
N 120 260 160 260 {lab=VSS}
C {lab_pin.sym} 160 260 0 1 {name=lMN2_B sig_type=std_logic lab=VSS}
T {fold sink, as MN1} 160 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=MC1
L=1
W=4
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
N 540 230 540 200 {lab=O1}
C {lab_pin.sym} 540 200 1 0 {name=lMC1_D sig_type=std_logic lab=O1}
N 500 260 460 260 {lab=VCN}
C {lab_pin.sym} 460 260 0 0 {name=lMC1_G sig_type=std_logic lab=VCN}
N 540 290 540 320 {lab=FN}
C {lab_pin.sym} 540 320 3 0 {name=lMC1_S sig_type=std_logic lab=FN}
N 540 260 580 260 {lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=lMC1_B sig_type=std_logic lab=VSS}
T {cascode unit of VCN at I0; holds FN near 0.15 V} 580 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 260 0 0 {name=MC2
L=1
W=4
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
N 960 230 960 200 {lab=ND}
C {lab_pin.sym} 960 200 1 0 {name=lMC2_D sig_type=std_logic lab=ND}
N 920 260 880 260 {lab=VCN}
C {lab_pin.sym} 880 260 0 0 {name=lMC2_G sig_type=std_logic lab=VCN}
N 960 290 960 320 {lab=FP}
C {lab_pin.sym} 960 320 3 0 {name=lMC2_S sig_type=std_logic lab=FP}
N 960 260 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=lMC2_B sig_type=std_logic lab=VSS}
T {cascode unit, mirror diode side} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=ML1
L=20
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
N 1380 230 1380 200 {lab=VIN}
C {lab_pin.sym} 1380 200 1 0 {name=lML1_S sig_type=std_logic lab=VIN}
N 1340 260 1300 260 {lab=ND}
C {lab_pin.sym} 1300 260 0 0 {name=lML1_G sig_type=std_logic lab=ND}
N 1380 290 1380 320 {lab=ND}
C {lab_pin.sym} 1380 320 3 0 {name=lML1_D sig_type=std_logic lab=ND}
N 1380 260 1420 260 {lab=VIN}
C {lab_pin.sym} 1420 260 0 1 {name=lML1_B sig_type=std_logic lab=VIN}
T {mirror diode; lvt so ND stays above 0.3 V at ss 0 C; 400 um2 for matching} 1420 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 520 0 0 {name=ML2
L=20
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
N 120 490 120 460 {lab=VIN}
C {lab_pin.sym} 120 460 1 0 {name=lML2_S sig_type=std_logic lab=VIN}
N 80 520 40 520 {lab=ND}
C {lab_pin.sym} 40 520 0 0 {name=lML2_G sig_type=std_logic lab=ND}
N 120 550 120 580 {lab=O1}
C {lab_pin.sym} 120 580 3 0 {name=lML2_D sig_type=std_logic lab=O1}
N 120 520 160 520 {lab=VIN}
C {lab_pin.sym} 160 520 0 1 {name=lML2_B sig_type=std_logic lab=VIN}
T {mirror output to O1} 160 565 0 0 0.2 0.2 {}
