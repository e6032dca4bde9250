v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_iref: resistorless self-cascode (SCM) subthreshold current reference, start-up, bias legs} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=VBP}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=VCP}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=VBN}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=VCN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MPB1
L=4
W=4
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
C {lab_pin.sym} 120 -60 1 0 {name=lMPB1_S sig_type=std_logic lab=VIN}
N 80 0 40 0 {lab=VBP}
C {lab_pin.sym} 40 0 0 0 {name=lMPB1_G sig_type=std_logic lab=VBP}
N 120 30 120 60 {lab=pB}
C {lab_pin.sym} 120 60 3 0 {name=lMPB1_D sig_type=std_logic lab=pB}
N 120 0 160 0 {lab=VIN}
C {lab_pin.sym} 160 0 0 1 {name=lMPB1_B sig_type=std_logic lab=VIN}
T {branch B: 2 VBP units in series carry I0/2} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPB2
L=4
W=4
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
N 540 -30 540 -60 {lab=pB}
C {lab_pin.sym} 540 -60 1 0 {name=lMPB2_S sig_type=std_logic lab=pB}
N 500 0 460 0 {lab=VBP}
C {lab_pin.sym} 460 0 0 0 {name=lMPB2_G sig_type=std_logic lab=VBP}
N 540 30 540 60 {lab=VBP}
C {lab_pin.sym} 540 60 3 0 {name=lMPB2_D sig_type=std_logic lab=VBP}
N 540 0 580 0 {lab=VIN}
C {lab_pin.sym} 580 0 0 1 {name=lMPB2_B sig_type=std_logic lab=VIN}
T {diode: VBP is the gate of the 4/4 unit at I0} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 0 0 0 {name=MPA1
L=4
W=4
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
N 960 -30 960 -60 {lab=VIN}
C {lab_pin.sym} 960 -60 1 0 {name=lMPA1_S sig_type=std_logic lab=VIN}
N 920 0 880 0 {lab=VBP}
C {lab_pin.sym} 880 0 0 0 {name=lMPA1_G sig_type=std_logic lab=VBP}
N 960 30 960 60 {lab=pA}
C {lab_pin.sym} 960 60 3 0 {name=lMPA1_D sig_type=std_logic lab=pA}
N 960 0 1000 0 {lab=VIN}
C {lab_pin.sym} 1000 0 0 1 {name=lMPA1_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MPA2
L=4
W=4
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
N 1380 -30 1380 -60 {lab=pA}
C {lab_pin.sym} 1380 -60 1 0 {name=lMPA2_S sig_type=std_logic lab=pA}
N 1340 0 1300 0 {lab=VBP}
C {lab_pin.sym} 1300 0 0 0 {name=lMPA2_G sig_type=std_logic lab=VBP}
N 1380 30 1380 60 {lab=GA}
C {lab_pin.sym} 1380 60 3 0 {name=lMPA2_D sig_type=std_logic lab=GA}
N 1380 0 1420 0 {lab=VIN}
C {lab_pin.sym} 1420 0 0 1 {name=lMPA2_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=MPC1
L=4
W=4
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
C {lab_pin.sym} 120 200 1 0 {name=lMPC1_S sig_type=std_logic lab=VIN}
N 80 260 40 260 {lab=VBP}
C {lab_pin.sym} 40 260 0 0 {name=lMPC1_G sig_type=std_logic lab=VBP}
N 120 290 120 320 {lab=pC}
C {lab_pin.sym} 120 320 3 0 {name=lMPC1_D sig_type=std_logic lab=pC}
N 120 260 160 260 {lab=VIN}
C {lab_pin.sym} 160 260 0 1 {name=lMPC1_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPC2
L=4
W=4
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
N 540 230 540 200 {lab=pC}
C {lab_pin.sym} 540 200 1 0 {name=lMPC2_S sig_type=std_logic lab=pC}
N 500 260 460 260 {lab=VBP}
C {lab_pin.sym} 460 260 0 0 {name=lMPC2_G sig_type=std_logic lab=VBP}
N 540 290 540 320 {lab=VBN}
C {lab_pin.sym} 540 320 3 0 {name=lMPC2_D sig_type=std_logic lab=VBN}
N 540 260 580 260 {lab=VIN}
C {lab_pin.sym} 580 260 0 1 {name=lMPC2_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=MN3A
L=4
W=2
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
N 960 230 960 200 {lab=VBN}
C {lab_pin.sym} 960 200 1 0 {name=lMN3A_D sig_type=std_logic lab=VBN}
N 920 260 880 260 {lab=VBN}
C {lab_pin.sym} 880 260 0 0 {name=lMN3A_G sig_type=std_logic lab=VBN}
N 960 290 960 320 {lab=n3}
C {lab_pin.sym} 960 320 3 0 {name=lMN3A_S sig_type=std_logic lab=n3}
N 960 260 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=lMN3A_B sig_type=std_logic lab=VSS}
T {VBN diode: 2 units 2/4 in series at I0/2} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MN3B
L=4
W=2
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
N 1380 230 1380 200 {lab=n3}
C {lab_pin.sym} 1380 200 1 0 {name=lMN3B_D sig_type=std_logic lab=n3}
N 1340 260 1300 260 {lab=VBN}
C {lab_pin.sym} 1300 260 0 0 {name=lMN3B_G sig_type=std_logic lab=VBN}
N 1380 290 1380 320 {lab=VSS}
C {lab_pin.sym} 1380 320 3 0 {name=lMN3B_S sig_type=std_logic lab=VSS}
N 1380 260 1420 260 {lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=lMN3B_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MN4A0
L=4
W=2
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
N 120 490 120 460 {lab=VBP}
C {lab_pin.sym} 120 460 1 0 {name=lMN4A0_D sig_type=std_logic lab=VBP}
N 80 520 40 520 {lab=VBN}
C {lab_pin.sym} 40 520 0 0 {name=lMN4A0_G sig_type=std_logic lab=VBN}
N 120 550 120 580 {lab=n40}
C {lab_pin.sym} 120 580 3 0 {name=lMN4A0_S sig_type=std_logic lab=n40}
N 120 520 160 520 {lab=VSS}
C {lab_pin.sym} 160 520 0 1 {name=lMN4A0_B sig_type=std_logic lab=VSS}
T {PTAT pair: 4 stacks like M3, VX = UT ln 4} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MN4B0
L=4
W=2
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
N 540 490 540 460 {lab=n40}
C {lab_pin.sym} 540 460 1 0 {name=lMN4B0_D sig_type=std_logic lab=n40}
N 500 520 460 520 {lab=VBN}
C {lab_pin.sym} 460 520 0 0 {name=lMN4B0_G sig_type=std_logic lab=VBN}
N 540 550 540 580 {lab=X}
C {lab_pin.sym} 540 580 3 0 {name=lMN4B0_S sig_type=std_logic lab=X}
N 540 520 580 520 {lab=VSS}
C {lab_pin.sym} 580 520 0 1 {name=lMN4B0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 520 0 0 {name=MN4A1
L=4
W=2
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
N 960 490 960 460 {lab=VBP}
C {lab_pin.sym} 960 460 1 0 {name=lMN4A1_D sig_type=std_logic lab=VBP}
N 920 520 880 520 {lab=VBN}
C {lab_pin.sym} 880 520 0 0 {name=lMN4A1_G sig_type=std_logic lab=VBN}
N 960 550 960 580 {lab=n41}
C {lab_pin.sym} 960 580 3 0 {name=lMN4A1_S sig_type=std_logic lab=n41}
N 960 520 1000 520 {lab=VSS}
C {lab_pin.sym} 1000 520 0 1 {name=lMN4A1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MN4B1
L=4
W=2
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
N 1380 490 1380 460 {lab=n41}
C {lab_pin.sym} 1380 460 1 0 {name=lMN4B1_D sig_type=std_logic lab=n41}
N 1340 520 1300 520 {lab=VBN}
C {lab_pin.sym} 1300 520 0 0 {name=lMN4B1_G sig_type=std_logic lab=VBN}
N 1380 550 1380 580 {lab=X}
C {lab_pin.sym} 1380 580 3 0 {name=lMN4B1_S sig_type=std_logic lab=X}
N 1380 520 1420 520 {lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=lMN4B1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MN4A2
L=4
W=2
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
N 120 750 120 720 {lab=VBP}
C {lab_pin.sym} 120 720 1 0 {name=lMN4A2_D sig_type=std_logic lab=VBP}
N 80 780 40 780 {lab=VBN}
C {lab_pin.sym} 40 780 0 0 {name=lMN4A2_G sig_type=std_logic lab=VBN}
N 120 810 120 840 {lab=n42}
C {lab_pin.sym} 120 840 3 0 {name=lMN4A2_S sig_type=std_logic lab=n42}
N 120 780 160 780 {lab=VSS}
C {lab_pin.sym} 160 780 0 1 {name=lMN4A2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MN4B2
L=4
W=2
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
N 540 750 540 720 {lab=n42}
C {lab_pin.sym} 540 720 1 0 {name=lMN4B2_D sig_type=std_logic lab=n42}
N 500 780 460 780 {lab=VBN}
C {lab_pin.sym} 460 780 0 0 {name=lMN4B2_G sig_type=std_logic lab=VBN}
N 540 810 540 840 {lab=X}
C {lab_pin.sym} 540 840 3 0 {name=lMN4B2_S sig_type=std_logic lab=X}
N 540 780 580 780 {lab=VSS}
C {lab_pin.sym} 580 780 0 1 {name=lMN4B2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 780 0 0 {name=MN4A3
L=4
W=2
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
N 960 750 960 720 {lab=VBP}
C {lab_pin.sym} 960 720 1 0 {name=lMN4A3_D sig_type=std_logic lab=VBP}
N 920 780 880 780 {lab=VBN}
C {lab_pin.sym} 880 780 0 0 {name=lMN4A3_G sig_type=std_logic lab=VBN}
N 960 810 960 840 {lab=n43}
C {lab_pin.sym} 960 840 3 0 {name=lMN4A3_S sig_type=std_logic lab=n43}
N 960 780 1000 780 {lab=VSS}
C {lab_pin.sym} 1000 780 0 1 {name=lMN4A3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MN4B3
L=4
W=2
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
N 1380 750 1380 720 {lab=n43}
C {lab_pin.sym} 1380 720 1 0 {name=lMN4B3_D sig_type=std_logic lab=n43}
N 1340 780 1300 780 {lab=VBN}
C {lab_pin.sym} 1300 780 0 0 {name=lMN4B3_G sig_type=std_logic lab=VBN}
N 1380 810 1380 840 {lab=X}
C {lab_pin.sym} 1380 840 3 0 {name=lMN4B3_S sig_type=std_logic lab=X}
N 1380 780 1420 780 {lab=VSS}
C {lab_pin.sym} 1420 780 0 1 {name=lMN4B3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1040 0 0 {name=MS20
L=18
W=0.42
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
N 120 1010 120 980 {lab=GA}
C {lab_pin.sym} 120 980 1 0 {name=lMS20_D sig_type=std_logic lab=GA}
N 80 1040 40 1040 {lab=GA}
C {lab_pin.sym} 40 1040 0 0 {name=lMS20_G sig_type=std_logic lab=GA}
N 120 1070 120 1100 {lab=m2_1}
C {lab_pin.sym} 120 1100 3 0 {name=lMS20_S sig_type=std_logic lab=m2_1}
N 120 1040 160 1040 {lab=VSS}
C {lab_pin.sym} 160 1040 0 1 {name=lMS20_B sig_type=std_logic lab=VSS}
T {SCM top: 10 x 0.42/18 in series, moderate inversion} 160 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MS21
L=18
W=0.42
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
N 540 1010 540 980 {lab=m2_1}
C {lab_pin.sym} 540 980 1 0 {name=lMS21_D sig_type=std_logic lab=m2_1}
N 500 1040 460 1040 {lab=GA}
C {lab_pin.sym} 460 1040 0 0 {name=lMS21_G sig_type=std_logic lab=GA}
N 540 1070 540 1100 {lab=m2_2}
C {lab_pin.sym} 540 1100 3 0 {name=lMS21_S sig_type=std_logic lab=m2_2}
N 540 1040 580 1040 {lab=VSS}
C {lab_pin.sym} 580 1040 0 1 {name=lMS21_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1040 0 0 {name=MS22
L=18
W=0.42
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
N 960 1010 960 980 {lab=m2_2}
C {lab_pin.sym} 960 980 1 0 {name=lMS22_D sig_type=std_logic lab=m2_2}
N 920 1040 880 1040 {lab=GA}
C {lab_pin.sym} 880 1040 0 0 {name=lMS22_G sig_type=std_logic lab=GA}
N 960 1070 960 1100 {lab=m2_3}
C {lab_pin.sym} 960 1100 3 0 {name=lMS22_S sig_type=std_logic lab=m2_3}
N 960 1040 1000 1040 {lab=VSS}
C {lab_pin.sym} 1000 1040 0 1 {name=lMS22_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1040 0 0 {name=MS23
L=18
W=0.42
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
N 1380 1010 1380 980 {lab=m2_3}
C {lab_pin.sym} 1380 980 1 0 {name=lMS23_D sig_type=std_logic lab=m2_3}
N 1340 1040 1300 1040 {lab=GA}
C {lab_pin.sym} 1300 1040 0 0 {name=lMS23_G sig_type=std_logic lab=GA}
N 1380 1070 1380 1100 {lab=m2_4}
C {lab_pin.sym} 1380 1100 3 0 {name=lMS23_S sig_type=std_logic lab=m2_4}
N 1380 1040 1420 1040 {lab=VSS}
C {lab_pin.sym} 1420 1040 0 1 {name=lMS23_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=MS24
L=18
W=0.42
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
N 120 1270 120 1240 {lab=m2_4}
C {lab_pin.sym} 120 1240 1 0 {name=lMS24_D sig_type=std_logic lab=m2_4}
N 80 1300 40 1300 {lab=GA}
C {lab_pin.sym} 40 1300 0 0 {name=lMS24_G sig_type=std_logic lab=GA}
N 120 1330 120 1360 {lab=m2_5}
C {lab_pin.sym} 120 1360 3 0 {name=lMS24_S sig_type=std_logic lab=m2_5}
N 120 1300 160 1300 {lab=VSS}
C {lab_pin.sym} 160 1300 0 1 {name=lMS24_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1300 0 0 {name=MS25
L=18
W=0.42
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
N 540 1270 540 1240 {lab=m2_5}
C {lab_pin.sym} 540 1240 1 0 {name=lMS25_D sig_type=std_logic lab=m2_5}
N 500 1300 460 1300 {lab=GA}
C {lab_pin.sym} 460 1300 0 0 {name=lMS25_G sig_type=std_logic lab=GA}
N 540 1330 540 1360 {lab=m2_6}
C {lab_pin.sym} 540 1360 3 0 {name=lMS25_S sig_type=std_logic lab=m2_6}
N 540 1300 580 1300 {lab=VSS}
C {lab_pin.sym} 580 1300 0 1 {name=lMS25_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1300 0 0 {name=MS26
L=18
W=0.42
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
N 960 1270 960 1240 {lab=m2_6}
C {lab_pin.sym} 960 1240 1 0 {name=lMS26_D sig_type=std_logic lab=m2_6}
N 920 1300 880 1300 {lab=GA}
C {lab_pin.sym} 880 1300 0 0 {name=lMS26_G sig_type=std_logic lab=GA}
N 960 1330 960 1360 {lab=m2_7}
C {lab_pin.sym} 960 1360 3 0 {name=lMS26_S sig_type=std_logic lab=m2_7}
N 960 1300 1000 1300 {lab=VSS}
C {lab_pin.sym} 1000 1300 0 1 {name=lMS26_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1300 0 0 {name=MS27
L=18
W=0.42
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
N 1380 1270 1380 1240 {lab=m2_7}
C {lab_pin.sym} 1380 1240 1 0 {name=lMS27_D sig_type=std_logic lab=m2_7}
N 1340 1300 1300 1300 {lab=GA}
C {lab_pin.sym} 1300 1300 0 0 {name=lMS27_G sig_type=std_logic lab=GA}
N 1380 1330 1380 1360 {lab=m2_8}
C {lab_pin.sym} 1380 1360 3 0 {name=lMS27_S sig_type=std_logic lab=m2_8}
N 1380 1300 1420 1300 {lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=lMS27_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1560 0 0 {name=MS28
L=18
W=0.42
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
N 120 1530 120 1500 {lab=m2_8}
C {lab_pin.sym} 120 1500 1 0 {name=lMS28_D sig_type=std_logic lab=m2_8}
N 80 1560 40 1560 {lab=GA}
C {lab_pin.sym} 40 1560 0 0 {name=lMS28_G sig_type=std_logic lab=GA}
N 120 1590 120 1620 {lab=m2_9}
C {lab_pin.sym} 120 1620 3 0 {name=lMS28_S sig_type=std_logic lab=m2_9}
N 120 1560 160 1560 {lab=VSS}
C {lab_pin.sym} 160 1560 0 1 {name=lMS28_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1560 0 0 {name=MS29
L=18
W=0.42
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
N 540 1530 540 1500 {lab=m2_9}
C {lab_pin.sym} 540 1500 1 0 {name=lMS29_D sig_type=std_logic lab=m2_9}
N 500 1560 460 1560 {lab=GA}
C {lab_pin.sym} 460 1560 0 0 {name=lMS29_G sig_type=std_logic lab=GA}
N 540 1590 540 1620 {lab=X}
C {lab_pin.sym} 540 1620 3 0 {name=lMS29_S sig_type=std_logic lab=X}
N 540 1560 580 1560 {lab=VSS}
C {lab_pin.sym} 580 1560 0 1 {name=lMS29_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1560 0 0 {name=MS10
L=18
W=0.42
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
N 960 1530 960 1500 {lab=X}
C {lab_pin.sym} 960 1500 1 0 {name=lMS10_D sig_type=std_logic lab=X}
N 920 1560 880 1560 {lab=GA}
C {lab_pin.sym} 880 1560 0 0 {name=lMS10_G sig_type=std_logic lab=GA}
N 960 1590 960 1620 {lab=m1_1}
C {lab_pin.sym} 960 1620 3 0 {name=lMS10_S sig_type=std_logic lab=m1_1}
N 960 1560 1000 1560 {lab=VSS}
C {lab_pin.sym} 1000 1560 0 1 {name=lMS10_B sig_type=std_logic lab=VSS}
T {SCM bottom: 5 x 0.42/18 in series, sets I0 from VX} 1000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1560 0 0 {name=MS11
L=18
W=0.42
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
N 1380 1530 1380 1500 {lab=m1_1}
C {lab_pin.sym} 1380 1500 1 0 {name=lMS11_D sig_type=std_logic lab=m1_1}
N 1340 1560 1300 1560 {lab=GA}
C {lab_pin.sym} 1300 1560 0 0 {name=lMS11_G sig_type=std_logic lab=GA}
N 1380 1590 1380 1620 {lab=m1_2}
C {lab_pin.sym} 1380 1620 3 0 {name=lMS11_S sig_type=std_logic lab=m1_2}
N 1380 1560 1420 1560 {lab=VSS}
C {lab_pin.sym} 1420 1560 0 1 {name=lMS11_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1820 0 0 {name=MS12
L=18
W=0.42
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
N 120 1790 120 1760 {lab=m1_2}
C {lab_pin.sym} 120 1760 1 0 {name=lMS12_D sig_type=std_logic lab=m1_2}
N 80 1820 40 1820 {lab=GA}
C {lab_pin.sym} 40 1820 0 0 {name=lMS12_G sig_type=std_logic lab=GA}
N 120 1850 120 1880 {lab=m1_3}
C {lab_pin.sym} 120 1880 3 0 {name=lMS12_S sig_type=std_logic lab=m1_3}
N 120 1820 160 1820 {lab=VSS}
C {lab_pin.sym} 160 1820 0 1 {name=lMS12_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1820 0 0 {name=MS13
L=18
W=0.42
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
N 540 1790 540 1760 {lab=m1_3}
C {lab_pin.sym} 540 1760 1 0 {name=lMS13_D sig_type=std_logic lab=m1_3}
N 500 1820 460 1820 {lab=GA}
C {lab_pin.sym} 460 1820 0 0 {name=lMS13_G sig_type=std_logic lab=GA}
N 540 1850 540 1880 {lab=m1_4}
C {lab_pin.sym} 540 1880 3 0 {name=lMS13_S sig_type=std_logic lab=m1_4}
N 540 1820 580 1820 {lab=VSS}
C {lab_pin.sym} 580 1820 0 1 {name=lMS13_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1820 0 0 {name=MS14
L=18
W=0.42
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
N 960 1790 960 1760 {lab=m1_4}
C {lab_pin.sym} 960 1760 1 0 {name=lMS14_D sig_type=std_logic lab=m1_4}
N 920 1820 880 1820 {lab=GA}
C {lab_pin.sym} 880 1820 0 0 {name=lMS14_G sig_type=std_logic lab=GA}
N 960 1850 960 1880 {lab=VSS}
C {lab_pin.sym} 960 1880 3 0 {name=lMS14_S sig_type=std_logic lab=VSS}
N 960 1820 1000 1820 {lab=VSS}
C {lab_pin.sym} 1000 1820 0 1 {name=lMS14_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=MSI
L=1
W=0.42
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
N 1380 1790 1380 1760 {lab=VBP}
C {lab_pin.sym} 1380 1760 1 0 {name=lMSI_D sig_type=std_logic lab=VBP}
N 1340 1820 1300 1820 {lab=Z}
C {lab_pin.sym} 1300 1820 0 0 {name=lMSI_G sig_type=std_logic lab=Z}
N 1380 1850 1380 1880 {lab=VSS}
C {lab_pin.sym} 1380 1880 3 0 {name=lMSI_S sig_type=std_logic lab=VSS}
N 1380 1820 1420 1820 {lab=VSS}
C {lab_pin.sym} 1420 1820 0 1 {name=lMSI_B sig_type=std_logic lab=VSS}
T {start-up: pulls VBP down while Z is high} 1420 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MSD
L=4
W=0.42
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
N 120 2050 120 2020 {lab=Z}
C {lab_pin.sym} 120 2020 1 0 {name=lMSD_D sig_type=std_logic lab=Z}
N 80 2080 40 2080 {lab=VBN}
C {lab_pin.sym} 40 2080 0 0 {name=lMSD_G sig_type=std_logic lab=VBN}
N 120 2110 120 2140 {lab=VSS}
C {lab_pin.sym} 120 2140 3 0 {name=lMSD_S sig_type=std_logic lab=VSS}
N 120 2080 160 2080 {lab=VSS}
C {lab_pin.sym} 160 2080 0 1 {name=lMSD_B sig_type=std_logic lab=VSS}
T {start-up: VBN holds Z at VSS once running} 160 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2080 0 0 {name=MSU
L=4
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
N 540 2050 540 2020 {lab=VIN}
C {lab_pin.sym} 540 2020 1 0 {name=lMSU_S sig_type=std_logic lab=VIN}
N 500 2080 460 2080 {lab=VIN}
C {lab_pin.sym} 460 2080 0 0 {name=lMSU_G sig_type=std_logic lab=VIN}
N 540 2110 540 2140 {lab=Z}
C {lab_pin.sym} 540 2140 3 0 {name=lMSU_D sig_type=std_logic lab=Z}
N 540 2080 580 2080 {lab=VIN}
C {lab_pin.sym} 580 2080 0 1 {name=lMSU_B sig_type=std_logic lab=VIN}
T {start-up: off-state leak (pA) pulls Z up when not running} 580 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2080 0 0 {name=CS model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 940 2050 940 2020 {lab=VIN}
C {lab_pin.sym} 940 2020 1 0 {name=lCS_c0 sig_type=std_logic lab=VIN}
N 940 2110 940 2140 {lab=Z}
C {lab_pin.sym} 940 2140 3 0 {name=lCS_c1 sig_type=std_logic lab=Z}
T {start-up: Z follows the VIN ramp, 8x8 um MIM ~130 fF} 1000 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2080 0 0 {name=MLN1
L=4
W=4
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
N 1380 2050 1380 2020 {lab=VIN}
C {lab_pin.sym} 1380 2020 1 0 {name=lMLN1_S sig_type=std_logic lab=VIN}
N 1340 2080 1300 2080 {lab=VBP}
C {lab_pin.sym} 1300 2080 0 0 {name=lMLN1_G sig_type=std_logic lab=VBP}
N 1380 2110 1380 2140 {lab=ln}
C {lab_pin.sym} 1380 2140 3 0 {name=lMLN1_D sig_type=std_logic lab=ln}
N 1380 2080 1420 2080 {lab=VIN}
C {lab_pin.sym} 1420 2080 0 1 {name=lMLN1_B sig_type=std_logic lab=VIN}
T {VCN leg: I0/2} 1420 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2340 0 0 {name=MLN2
L=4
W=4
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
N 120 2310 120 2280 {lab=ln}
C {lab_pin.sym} 120 2280 1 0 {name=lMLN2_S sig_type=std_logic lab=ln}
N 80 2340 40 2340 {lab=VBP}
C {lab_pin.sym} 40 2340 0 0 {name=lMLN2_G sig_type=std_logic lab=VBP}
N 120 2370 120 2400 {lab=VCN}
C {lab_pin.sym} 120 2400 3 0 {name=lMLN2_D sig_type=std_logic lab=VCN}
N 120 2340 160 2340 {lab=VIN}
C {lab_pin.sym} 160 2340 0 1 {name=lMLN2_B sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2340 0 0 {name=MCT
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
N 540 2310 540 2280 {lab=VCN}
C {lab_pin.sym} 540 2280 1 0 {name=lMCT_D sig_type=std_logic lab=VCN}
N 500 2340 460 2340 {lab=VCN}
C {lab_pin.sym} 460 2340 0 0 {name=lMCT_G sig_type=std_logic lab=VCN}
N 540 2370 540 2400 {lab=Y}
C {lab_pin.sym} 540 2400 3 0 {name=lMCT_S sig_type=std_logic lab=Y}
N 540 2340 580 2340 {lab=VSS}
C {lab_pin.sym} 580 2340 0 1 {name=lMCT_B sig_type=std_logic lab=VSS}
T {self-cascode top: cascode unit 4/1, weak inversion} 580 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 2340 0 0 {name=MCB0
L=20
W=0.42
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
N 960 2310 960 2280 {lab=Y}
C {lab_pin.sym} 960 2280 1 0 {name=lMCB0_D sig_type=std_logic lab=Y}
N 920 2340 880 2340 {lab=VCN}
C {lab_pin.sym} 880 2340 0 0 {name=lMCB0_G sig_type=std_logic lab=VCN}
N 960 2370 960 2400 {lab=cb1}
C {lab_pin.sym} 960 2400 3 0 {name=lMCB0_S sig_type=std_logic lab=cb1}
N 960 2340 1000 2340 {lab=VSS}
C {lab_pin.sym} 1000 2340 0 1 {name=lMCB0_B sig_type=std_logic lab=VSS}
T {self-cascode bottom: 5 x 0.42/20 in series (triode), sets V(Y)} 1000 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2340 0 0 {name=MCB1
L=20
W=0.42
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
N 1380 2310 1380 2280 {lab=cb1}
C {lab_pin.sym} 1380 2280 1 0 {name=lMCB1_D sig_type=std_logic lab=cb1}
N 1340 2340 1300 2340 {lab=VCN}
C {lab_pin.sym} 1300 2340 0 0 {name=lMCB1_G sig_type=std_logic lab=VCN}
N 1380 2370 1380 2400 {lab=cb2}
C {lab_pin.sym} 1380 2400 3 0 {name=lMCB1_S sig_type=std_logic lab=cb2}
N 1380 2340 1420 2340 {lab=VSS}
C {lab_pin.sym} 1420 2340 0 1 {name=lMCB1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2600 0 0 {name=MCB2
L=20
W=0.42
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
N 120 2570 120 2540 {lab=cb2}
C {lab_pin.sym} 120 2540 1 0 {name=lMCB2_D sig_type=std_logic lab=cb2}
N 80 2600 40 2600 {lab=VCN}
C {lab_pin.sym} 40 2600 0 0 {name=lMCB2_G sig_type=std_logic lab=VCN}
N 120 2630 120 2660 {lab=cb3}
C {lab_pin.sym} 120 2660 3 0 {name=lMCB2_S sig_type=std_logic lab=cb3}
N 120 2600 160 2600 {lab=VSS}
C {lab_pin.sym} 160 2600 0 1 {name=lMCB2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2600 0 0 {name=MCB3
L=20
W=0.42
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
N 540 2570 540 2540 {lab=cb3}
C {lab_pin.sym} 540 2540 1 0 {name=lMCB3_D sig_type=std_logic lab=cb3}
N 500 2600 460 2600 {lab=VCN}
C {lab_pin.sym} 460 2600 0 0 {name=lMCB3_G sig_type=std_logic lab=VCN}
N 540 2630 540 2660 {lab=cb4}
C {lab_pin.sym} 540 2660 3 0 {name=lMCB3_S sig_type=std_logic lab=cb4}
N 540 2600 580 2600 {lab=VSS}
C {lab_pin.sym} 580 2600 0 1 {name=lMCB3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 2600 0 0 {name=MCB4
L=20
W=0.42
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
N 960 2570 960 2540 {lab=cb4}
C {lab_pin.sym} 960 2540 1 0 {name=lMCB4_D sig_type=std_logic lab=cb4}
N 920 2600 880 2600 {lab=VCN}
C {lab_pin.sym} 880 2600 0 0 {name=lMCB4_G sig_type=std_logic lab=VCN}
N 960 2630 960 2660 {lab=VSS}
C {lab_pin.sym} 960 2660 3 0 {name=lMCB4_S sig_type=std_logic lab=VSS}
N 960 2600 1000 2600 {lab=VSS}
C {lab_pin.sym} 1000 2600 0 1 {name=lMCB4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2600 0 0 {name=MLP1
L=4
W=2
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
N 1380 2570 1380 2540 {lab=VCP}
C {lab_pin.sym} 1380 2540 1 0 {name=lMLP1_D sig_type=std_logic lab=VCP}
N 1340 2600 1300 2600 {lab=VBN}
C {lab_pin.sym} 1300 2600 0 0 {name=lMLP1_G sig_type=std_logic lab=VBN}
N 1380 2630 1380 2660 {lab=lp}
C {lab_pin.sym} 1380 2660 3 0 {name=lMLP1_S sig_type=std_logic lab=lp}
N 1380 2600 1420 2600 {lab=VSS}
C {lab_pin.sym} 1420 2600 0 1 {name=lMLP1_B sig_type=std_logic lab=VSS}
T {VCP leg: I0/2} 1420 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2860 0 0 {name=MLP2
L=4
W=2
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
N 120 2830 120 2800 {lab=lp}
C {lab_pin.sym} 120 2800 1 0 {name=lMLP2_D sig_type=std_logic lab=lp}
N 80 2860 40 2860 {lab=VBN}
C {lab_pin.sym} 40 2860 0 0 {name=lMLP2_G sig_type=std_logic lab=VBN}
N 120 2890 120 2920 {lab=VSS}
C {lab_pin.sym} 120 2920 3 0 {name=lMLP2_S sig_type=std_logic lab=VSS}
N 120 2860 160 2860 {lab=VSS}
C {lab_pin.sym} 160 2860 0 1 {name=lMLP2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2860 0 0 {name=MQT
L=1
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
N 540 2830 540 2800 {lab=Yp}
C {lab_pin.sym} 540 2800 1 0 {name=lMQT_S sig_type=std_logic lab=Yp}
N 500 2860 460 2860 {lab=VCP}
C {lab_pin.sym} 460 2860 0 0 {name=lMQT_G sig_type=std_logic lab=VCP}
N 540 2890 540 2920 {lab=VCP}
C {lab_pin.sym} 540 2920 3 0 {name=lMQT_D sig_type=std_logic lab=VCP}
N 540 2860 580 2860 {lab=VIN}
C {lab_pin.sym} 580 2860 0 1 {name=lMQT_B sig_type=std_logic lab=VIN}
T {self-cascode top: cascode unit 8/1, weak inversion} 580 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2860 0 0 {name=MQB0
L=10
W=0.42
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
N 960 2830 960 2800 {lab=VIN}
C {lab_pin.sym} 960 2800 1 0 {name=lMQB0_S sig_type=std_logic lab=VIN}
N 920 2860 880 2860 {lab=VCP}
C {lab_pin.sym} 880 2860 0 0 {name=lMQB0_G sig_type=std_logic lab=VCP}
N 960 2890 960 2920 {lab=Yp}
C {lab_pin.sym} 960 2920 3 0 {name=lMQB0_D sig_type=std_logic lab=Yp}
N 960 2860 1000 2860 {lab=VIN}
C {lab_pin.sym} 1000 2860 0 1 {name=lMQB0_B sig_type=std_logic lab=VIN}
T {self-cascode bottom: 1 x 0.42/10 (triode)} 1000 2905 0 0 0.2 0.2 {}
