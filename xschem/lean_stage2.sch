v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_stage2   Adaptively biased push-pull drive of G} -120 -720 0 0 0.6 0.6 {}
C {iopin.sym} -120 -520 0 1 {name=p1 lab=VIN}
C {iopin.sym} -120 220 0 1 {name=p2 lab=VSS}
C {iopin.sym} -60 -420 0 1 {name=p3 lab=VBP}
C {iopin.sym} 500 -260 0 1 {name=p4 lab=VBN}
C {iopin.sym} 880 -260 0 0 {name=p5 lab=O1}
C {iopin.sym} 1860 -250 0 0 {name=p6 lab=G}
C {iopin.sym} 2040 -120 0 0 {name=p7 lab=VOUT}
N -120 -520 20 -520 {lab=VIN}
N 20 -520 340 -520 {lab=VIN}
N 340 -520 580 -520 {lab=VIN}
N 580 -520 800 -520 {lab=VIN}
N 800 -520 1220 -520 {lab=VIN}
N 1220 -520 1340 -520 {lab=VIN}
N 1340 -520 1460 -520 {lab=VIN}
N -120 220 20 220 {lab=VSS}
N 20 220 340 220 {lab=VSS}
N 340 220 500 220 {lab=VSS}
N 500 220 720 220 {lab=VSS}
N 720 220 840 220 {lab=VSS}
N 840 220 960 220 {lab=VSS}
N 960 220 1220 220 {lab=VSS}
N 1220 220 1340 220 {lab=VSS}
N 1340 220 1460 220 {lab=VSS}

T {Input pair and adaptive tail} 500 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -260 0 1 {name=MA1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {pair: balanced with O1 at VBN} 850 -225 0 0 0.2 0.2 {}
N 840 -260 880 -260 {lab=O1}
N 800 -260 760 -260 {lab=VSS}
C {lab_pin.sym} 760 -260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -260 0 0 {name=MA2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {wide lvt: NT above the tail's 4 U_T} 590 -225 0 0 0.2 0.2 {}
N 540 -260 500 -260 {lab=VBN}
N 580 -260 620 -260 {lab=VSS}
C {lab_pin.sym} 620 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 580 -230 580 -200 {lab=NT}
N 580 -200 690 -200 {lab=NT}
N 690 -200 800 -200 {lab=NT}
N 800 -230 800 -200 {lab=NT}
N 690 -200 690 40 {lab=NT}
C {lab_wire.sym} 690 -40 3 0 {name=l8 sig_type=std_logic lab=NT}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MT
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
model=nfet_01v8
spiceprefix=X
}
T {adaptive tail: 1:1 with MNB2} 510 135 0 0 0.2 0.2 {}
N 500 70 500 40 {lab=NT}
N 500 100 500 130 {lab=VSS}
N 500 130 500 220 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MTM0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MTM1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MTM2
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
model=nfet_01v8
spiceprefix=X
}
T {floor, 3 units: no-load gain margin} 990 135 0 0 0.2 0.2 {}
N 720 70 720 40 {lab=NT}
N 840 70 840 40 {lab=NT}
N 960 70 960 40 {lab=NT}
N 500 40 690 40 {lab=NT}
N 690 40 720 40 {lab=NT}
N 720 40 840 40 {lab=NT}
N 840 40 960 40 {lab=NT}
N 720 100 720 130 {lab=VSS}
N 840 100 840 130 {lab=VSS}
N 960 100 960 130 {lab=VSS}
N 720 130 720 220 {lab=VSS}
N 840 130 840 220 {lab=VSS}
N 960 130 960 220 {lab=VSS}
N 680 100 680 170 {lab=VBN}
N 800 100 800 170 {lab=VBN}
N 920 100 920 170 {lab=VBN}
N 660 170 680 170 {lab=VBN}
N 680 170 800 170 {lab=VBN}
N 800 170 920 170 {lab=VBN}
C {lab_pin.sym} 660 170 0 0 {name=l10 sig_type=std_logic lab=VBN}

T {Load sense} -100 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MCL
L=0.5
W=32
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
T {clamp: sense near 0.5 uA at full load} 30 -385 0 0 0.2 0.2 {}
N 20 -520 20 -450 {lab=VIN}
N 20 -420 20 -450 {lab=VIN}
N -20 -420 -60 -420 {lab=VBP}
N 20 -390 20 -310 {lab=NS1}
C {lab_wire.sym} 20 -340 3 0 {name=l1 sig_type=std_logic lab=NS1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=MPS
L=0.45
W=12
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
T {1/33 of MP: tail grows with load} 30 -245 0 0 0.2 0.2 {}
N -20 -280 -60 -280 {lab=G}
C {lab_pin.sym} -60 -280 0 0 {name=l2 sig_type=std_logic lab=G}
N 20 -280 60 -280 {lab=VIN}
C {lab_pin.sym} 60 -280 0 1 {name=l3 sig_type=std_logic lab=VIN}
N 20 -250 20 40 {lab=NB2}
N 20 40 20 70 {lab=NB2}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 1 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
T {sense diode} -100 140 0 0 0.2 0.2 {}
N 60 100 60 40 {lab=NB2}
N 60 40 20 40 {lab=NB2}
N 20 100 20 130 {lab=VSS}
N 20 130 20 220 {lab=VSS}
N 60 100 460 100 {lab=NB2}
C {lab_wire.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=NB2}

T {Pull-up mirror} 1160 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -420 0 1 {name=MPA1
L=2
W=2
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
T {pull-up diode} 850 -395 0 0 0.2 0.2 {}
N 800 -520 800 -450 {lab=VIN}
N 800 -420 800 -450 {lab=VIN}
N 840 -420 840 -350 {lab=NA1}
N 800 -350 840 -350 {lab=NA1}
N 800 -390 800 -350 {lab=NA1}
N 800 -350 800 -290 {lab=NA1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -420 0 0 {name=MUP0
L=2
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -420 0 0 {name=MUP1
L=2
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -420 0 0 {name=MUP2
L=2
W=2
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
T {pull-up x3: G reaches within mV of VIN} 1560 -400 0 0 0.2 0.2 {}
N 1220 -520 1220 -450 {lab=VIN}
N 1340 -520 1340 -450 {lab=VIN}
N 1460 -520 1460 -450 {lab=VIN}
N 1220 -420 1220 -450 {lab=VIN}
N 1340 -420 1340 -450 {lab=VIN}
N 1460 -420 1460 -450 {lab=VIN}
N 840 -350 1180 -350 {lab=NA1}
N 1180 -350 1300 -350 {lab=NA1}
N 1300 -350 1420 -350 {lab=NA1}
C {lab_wire.sym} 1000 -350 0 0 {name=l11 sig_type=std_logic lab=NA1}
N 1180 -420 1180 -350 {lab=NA1}
N 1300 -420 1300 -350 {lab=NA1}
N 1420 -420 1420 -350 {lab=NA1}
N 1220 -390 1220 -250 {lab=G}
N 1340 -390 1340 -250 {lab=G}
N 1460 -390 1460 -250 {lab=G}
N 1220 -250 1340 -250 {lab=G}
N 1340 -250 1460 -250 {lab=G}
N 1460 -250 1780 -250 {lab=G}

T {Pull-down mirror} 260 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -420 0 0 {name=MPA2
L=2
W=2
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
T {pull-down path diode} 590 -385 0 0 0.2 0.2 {}
N 580 -520 580 -450 {lab=VIN}
N 580 -420 580 -450 {lab=VIN}
N 540 -420 540 -350 {lab=NA2}
N 540 -350 580 -350 {lab=NA2}
N 580 -390 580 -350 {lab=NA2}
N 580 -350 580 -290 {lab=NA2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -420 0 1 {name=MPB
L=2
W=2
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
T {1:1 copy of MPA2} 390 -400 0 0 0.2 0.2 {}
N 340 -520 340 -450 {lab=VIN}
N 340 -420 340 -450 {lab=VIN}
N 380 -420 540 -420 {lab=NA2}
C {lab_wire.sym} 460 -420 0 0 {name=l5 sig_type=std_logic lab=NA2}
N 340 -390 340 -140 {lab=NB3}
N 340 -140 340 -110 {lab=NB3}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 1 {name=MNB3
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
model=nfet_01v8
spiceprefix=X
}
T {pull-down diode} 350 -45 0 0 0.2 0.2 {}
N 380 -80 380 -140 {lab=NB3}
N 340 -140 380 -140 {lab=NB3}
N 340 -80 340 -50 {lab=VSS}
N 340 -50 340 220 {lab=VSS}
N 380 -140 1180 -140 {lab=NB3}
C {lab_wire.sym} 480 -140 0 0 {name=l6 sig_type=std_logic lab=NB3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MDN0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -80 0 0 {name=MDN1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -80 0 0 {name=MDN2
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
model=nfet_01v8
spiceprefix=X
}
T {pull-down x3, matching the pull-up} 1560 -60 0 0 0.2 0.2 {}
N 1220 -250 1220 -110 {lab=G}
N 1340 -250 1340 -110 {lab=G}
N 1460 -250 1460 -110 {lab=G}
N 1180 -140 1300 -140 {lab=NB3}
N 1300 -140 1420 -140 {lab=NB3}
N 1180 -140 1180 -80 {lab=NB3}
N 1300 -140 1300 -80 {lab=NB3}
N 1420 -140 1420 -80 {lab=NB3}
N 1220 -80 1220 -50 {lab=VSS}
N 1340 -80 1340 -50 {lab=VSS}
N 1460 -80 1460 -50 {lab=VSS}
N 1220 -50 1220 220 {lab=VSS}
N 1340 -50 1340 220 {lab=VSS}
N 1460 -50 1460 220 {lab=VSS}

T {Nested Miller capacitors} 1740 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -190 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {outer, 3 x 1.8 pF: no-load gain margin} 1900 -70 0 0 0.2 0.2 {}
N 1980 -220 1980 -280 {lab=O1}
C {lab_pin.sym} 1980 -280 1 0 {name=l12 sig_type=std_logic lab=O1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -190 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {inner, 0.5 pF: larger worsens the undershoot} 1700 -95 0 0 0.2 0.2 {}
N 1780 -250 1860 -250 {lab=G}
N 1780 -250 1780 -220 {lab=G}
N 1780 -160 1780 -120 {lab=VOUT}
N 1780 -120 1980 -120 {lab=VOUT}
N 1980 -160 1980 -120 {lab=VOUT}
N 1980 -120 2040 -120 {lab=VOUT}
