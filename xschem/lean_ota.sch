v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_ota: bulk-driven pfet_01v8 pair into an NMOS folded cascode, lvt PMOS cascode mirror load} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=INP}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=INN}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=VBP}
C {iopin.sym} -260 -120 0 0 {name=p11 lab=VCP}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=VBN}
C {iopin.sym} -160 -80 0 0 {name=p7 lab=VCN}
C {iopin.sym} -160 -60 0 0 {name=p8 lab=FP}
C {iopin.sym} -160 -40 0 0 {name=p9 lab=FN}
C {iopin.sym} -160 -20 0 0 {name=p10 lab=O1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MT0
L=10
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
C {lab_pin.sym} 120 -60 1 0 {name=lMT0_S sig_type=std_logic lab=VIN}
N 80 0 40 0 {lab=VBP}
C {lab_pin.sym} 40 0 0 0 {name=lMT0_G sig_type=std_logic lab=VBP}
N 120 30 120 60 {lab=S}
C {lab_pin.sym} 120 60 3 0 {name=lMT0_D sig_type=std_logic lab=S}
N 120 0 160 0 {lab=VIN}
C {lab_pin.sym} 160 0 0 1 {name=lMT0_B sig_type=std_logic lab=VIN}
T {tail: 2 x lvt 8/10 on VBP (4.7 nA at tt); lean_trim's leg is 8 of these in series} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MT1
L=10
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
N 540 -30 540 -60 {lab=VIN}
C {lab_pin.sym} 540 -60 1 0 {name=lMT1_S sig_type=std_logic lab=VIN}
N 500 0 460 0 {lab=VBP}
C {lab_pin.sym} 460 0 0 0 {name=lMT1_G sig_type=std_logic lab=VBP}
N 540 30 540 60 {lab=S}
C {lab_pin.sym} 540 60 3 0 {name=lMT1_D sig_type=std_logic lab=S}
N 540 0 580 0 {lab=VIN}
C {lab_pin.sym} 580 0 0 1 {name=lMT1_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=M1B
L=1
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
N 120 230 120 200 {lab=S}
C {lab_pin.sym} 120 200 1 0 {name=lM1B_S sig_type=std_logic lab=S}
N 80 260 40 260 {lab=VSS}
C {lab_pin.sym} 40 260 0 0 {name=lM1B_G sig_type=std_logic lab=VSS}
N 120 290 120 320 {lab=FN}
C {lab_pin.sym} 120 320 3 0 {name=lM1B_D sig_type=std_logic lab=FN}
N 120 260 160 260 {lab=INP}
C {lab_pin.sym} 160 260 0 1 {name=lM1B_B sig_type=std_logic lab=INP}
T {input, well on INP (VREF): W/L 400 at half the tail keeps S at 0.45..0.65 V with gates on VSS; 400 um2, the pair's share of the offset 1.6 mV sigma} 160 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M2B
L=1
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
N 540 230 540 200 {lab=S}
C {lab_pin.sym} 540 200 1 0 {name=lM2B_S sig_type=std_logic lab=S}
N 500 260 460 260 {lab=VSS}
C {lab_pin.sym} 460 260 0 0 {name=lM2B_G sig_type=std_logic lab=VSS}
N 540 290 540 320 {lab=FP}
C {lab_pin.sym} 540 320 3 0 {name=lM2B_D sig_type=std_logic lab=FP}
N 540 260 580 260 {lab=INN}
C {lab_pin.sym} 580 260 0 1 {name=lM2B_B sig_type=std_logic lab=INN}
T {input, well on INN (VSNS), own n-well; same as M1B} 580 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=MN1A
L=20
W=7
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
N 960 230 960 200 {lab=FN}
C {lab_pin.sym} 960 200 1 0 {name=lMN1A_D sig_type=std_logic lab=FN}
N 920 260 880 260 {lab=VBN}
C {lab_pin.sym} 880 260 0 0 {name=lMN1A_G sig_type=std_logic lab=VBN}
N 960 290 960 320 {lab=n1}
C {lab_pin.sym} 960 320 3 0 {name=lMN1A_S sig_type=std_logic lab=n1}
N 960 260 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=lMN1A_B sig_type=std_logic lab=VSS}
T {fold sink, 2 x 7/20 in series (3.4 nA at tt): the cascode branch carries about I_T/4, so the mirror's share of the offset stays small} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MN1B
L=20
W=7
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
N 1380 230 1380 200 {lab=n1}
C {lab_pin.sym} 1380 200 1 0 {name=lMN1B_D sig_type=std_logic lab=n1}
N 1340 260 1300 260 {lab=VBN}
C {lab_pin.sym} 1300 260 0 0 {name=lMN1B_G sig_type=std_logic lab=VBN}
N 1380 290 1380 320 {lab=VSS}
C {lab_pin.sym} 1380 320 3 0 {name=lMN1B_S sig_type=std_logic lab=VSS}
N 1380 260 1420 260 {lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=lMN1B_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MN2A
L=20
W=7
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
N 120 490 120 460 {lab=FP}
C {lab_pin.sym} 120 460 1 0 {name=lMN2A_D sig_type=std_logic lab=FP}
N 80 520 40 520 {lab=VBN}
C {lab_pin.sym} 40 520 0 0 {name=lMN2A_G sig_type=std_logic lab=VBN}
N 120 550 120 580 {lab=n2}
C {lab_pin.sym} 120 580 3 0 {name=lMN2A_S sig_type=std_logic lab=n2}
N 120 520 160 520 {lab=VSS}
C {lab_pin.sym} 160 520 0 1 {name=lMN2A_B sig_type=std_logic lab=VSS}
T {fold sink, as MN1A/MN1B} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MN2B
L=20
W=7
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
N 540 490 540 460 {lab=n2}
C {lab_pin.sym} 540 460 1 0 {name=lMN2B_D sig_type=std_logic lab=n2}
N 500 520 460 520 {lab=VBN}
C {lab_pin.sym} 460 520 0 0 {name=lMN2B_G sig_type=std_logic lab=VBN}
N 540 550 540 580 {lab=VSS}
C {lab_pin.sym} 540 580 3 0 {name=lMN2B_S sig_type=std_logic lab=VSS}
N 540 520 580 520 {lab=VSS}
C {lab_pin.sym} 580 520 0 1 {name=lMN2B_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 520 0 0 {name=MC1
L=1
W=0.75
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
N 960 490 960 460 {lab=O1}
C {lab_pin.sym} 960 460 1 0 {name=lMC1_D sig_type=std_logic lab=O1}
N 920 520 880 520 {lab=VCN}
C {lab_pin.sym} 880 520 0 0 {name=lMC1_G sig_type=std_logic lab=VCN}
N 960 550 960 580 {lab=FN}
C {lab_pin.sym} 960 580 3 0 {name=lMC1_S sig_type=std_logic lab=FN}
N 960 520 1000 520 {lab=VSS}
C {lab_pin.sym} 1000 520 0 1 {name=lMC1_B sig_type=std_logic lab=VSS}
T {cascode on VCN, narrow: FN low enough that O1 keeps 4 U_T above it at ff 70 C} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=MC2
L=1
W=0.75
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
N 1380 490 1380 460 {lab=ND}
C {lab_pin.sym} 1380 460 1 0 {name=lMC2_D sig_type=std_logic lab=ND}
N 1340 520 1300 520 {lab=VCN}
C {lab_pin.sym} 1300 520 0 0 {name=lMC2_G sig_type=std_logic lab=VCN}
N 1380 550 1380 580 {lab=FP}
C {lab_pin.sym} 1380 580 3 0 {name=lMC2_S sig_type=std_logic lab=FP}
N 1380 520 1420 520 {lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=lMC2_B sig_type=std_logic lab=VSS}
T {cascode unit, mirror diode side} 1420 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 780 0 0 {name=ML1A
L=20
W=5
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
N 120 750 120 720 {lab=VIN}
C {lab_pin.sym} 120 720 1 0 {name=lML1A_S sig_type=std_logic lab=VIN}
N 80 780 40 780 {lab=ND}
C {lab_pin.sym} 40 780 0 0 {name=lML1A_G sig_type=std_logic lab=ND}
N 120 810 120 840 {lab=m1}
C {lab_pin.sym} 120 840 3 0 {name=lML1A_D sig_type=std_logic lab=m1}
N 120 780 160 780 {lab=VIN}
C {lab_pin.sym} 160 780 0 1 {name=lML1A_B sig_type=std_logic lab=VIN}
T {mirror diode, two 5/20 in series: current density as before, VSG high enough to hold ML and MLC saturated at ff 70 C} 160 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=ML1B
L=20
W=5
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
N 540 750 540 720 {lab=m1}
C {lab_pin.sym} 540 720 1 0 {name=lML1B_S sig_type=std_logic lab=m1}
N 500 780 460 780 {lab=ND}
C {lab_pin.sym} 460 780 0 0 {name=lML1B_G sig_type=std_logic lab=ND}
N 540 810 540 840 {lab=X1}
C {lab_pin.sym} 540 840 3 0 {name=lML1B_D sig_type=std_logic lab=X1}
N 540 780 580 780 {lab=VIN}
C {lab_pin.sym} 580 780 0 1 {name=lML1B_B sig_type=std_logic lab=VIN}
T {lower half of the diode stack} 580 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 780 0 0 {name=ML2A
L=20
W=5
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
N 960 750 960 720 {lab=VIN}
C {lab_pin.sym} 960 720 1 0 {name=lML2A_S sig_type=std_logic lab=VIN}
N 920 780 880 780 {lab=ND}
C {lab_pin.sym} 880 780 0 0 {name=lML2A_G sig_type=std_logic lab=ND}
N 960 810 960 840 {lab=m2}
C {lab_pin.sym} 960 840 3 0 {name=lML2A_D sig_type=std_logic lab=m2}
N 960 780 1000 780 {lab=VIN}
C {lab_pin.sym} 1000 780 0 1 {name=lML2A_B sig_type=std_logic lab=VIN}
T {mirror output, as ML1A/ML1B} 1000 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 780 0 0 {name=ML2B
L=20
W=5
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
N 1380 750 1380 720 {lab=m2}
C {lab_pin.sym} 1380 720 1 0 {name=lML2B_S sig_type=std_logic lab=m2}
N 1340 780 1300 780 {lab=ND}
C {lab_pin.sym} 1300 780 0 0 {name=lML2B_G sig_type=std_logic lab=ND}
N 1380 810 1380 840 {lab=X2}
C {lab_pin.sym} 1380 840 3 0 {name=lML2B_D sig_type=std_logic lab=X2}
N 1380 780 1420 780 {lab=VIN}
C {lab_pin.sym} 1420 780 0 1 {name=lML2B_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1040 0 0 {name=MLC1
L=1
W=16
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
N 120 1010 120 980 {lab=X1}
C {lab_pin.sym} 120 980 1 0 {name=lMLC1_S sig_type=std_logic lab=X1}
N 80 1040 40 1040 {lab=VCP}
C {lab_pin.sym} 40 1040 0 0 {name=lMLC1_G sig_type=std_logic lab=VCP}
N 120 1070 120 1100 {lab=ND}
C {lab_pin.sym} 120 1100 3 0 {name=lMLC1_D sig_type=std_logic lab=ND}
N 120 1040 160 1040 {lab=VIN}
C {lab_pin.sym} 160 1040 0 1 {name=lMLC1_B sig_type=std_logic lab=VIN}
T {cascode on VCP, wide-swing: ML1 and ML2 see the same VSD} 160 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MLC2
L=1
W=16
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
N 540 1010 540 980 {lab=X2}
C {lab_pin.sym} 540 980 1 0 {name=lMLC2_S sig_type=std_logic lab=X2}
N 500 1040 460 1040 {lab=VCP}
C {lab_pin.sym} 460 1040 0 0 {name=lMLC2_G sig_type=std_logic lab=VCP}
N 540 1070 540 1100 {lab=O1}
C {lab_pin.sym} 540 1100 3 0 {name=lMLC2_D sig_type=std_logic lab=O1}
N 540 1040 580 1040 {lab=VIN}
C {lab_pin.sym} 580 1040 0 1 {name=lMLC2_B sig_type=std_logic lab=VIN}
T {output cascode: O1 rests at VBN, so VIN moves only MLC2's VSD} 580 1085 0 0 0.2 0.2 {}
