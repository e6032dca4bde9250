v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lean_trim   Five-bit trim, 32 unit sinks mirrored from the tail} -120 -860 0 0 0.6 0.6 {}
C {iopin.sym} -100 -700 0 1 {name=p1 lab=VIN}
C {iopin.sym} -100 -40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -100 -620 0 1 {name=p3 lab=VBP}
C {iopin.sym} -100 -120 0 1 {name=p4 lab=VTR}
C {iopin.sym} 3120 -420 0 1 {name=p5 lab=TRIM4}
C {iopin.sym} 2900 -420 0 1 {name=p6 lab=TRIM3}
C {iopin.sym} 2680 -420 0 1 {name=p7 lab=TRIM2}
C {iopin.sym} 2460 -420 0 1 {name=p8 lab=TRIM1}
C {iopin.sym} 2240 -420 0 1 {name=p9 lab=TRIM0}
C {iopin.sym} 380 -580 0 1 {name=p10 lab=FP}
C {iopin.sym} 380 -640 0 1 {name=p11 lab=FN}
N -100 -700 20 -700 {lab=VIN}
N 20 -700 2000 -700 {lab=VIN}
N 2000 -700 2320 -700 {lab=VIN}
N 2320 -700 2540 -700 {lab=VIN}
N 2540 -700 2760 -700 {lab=VIN}
N 2760 -700 2980 -700 {lab=VIN}
N 2980 -700 3200 -700 {lab=VIN}
N -100 -40 220 -40 {lab=VSS}
N 220 -40 460 -40 {lab=VSS}
N 460 -40 780 -40 {lab=VSS}
N 780 -40 1100 -40 {lab=VSS}
N 1100 -40 1420 -40 {lab=VSS}
N 1420 -40 1740 -40 {lab=VSS}
N 1740 -40 2060 -40 {lab=VSS}
N 2060 -40 2320 -40 {lab=VSS}
N 2320 -40 2540 -40 {lab=VSS}
N 2540 -40 2760 -40 {lab=VSS}
N 2760 -40 2980 -40 {lab=VSS}
N 2980 -40 3200 -40 {lab=VSS}
N 380 -640 460 -640 {lab=FN}
N 460 -640 780 -640 {lab=FN}
N 780 -640 1100 -640 {lab=FN}
N 1100 -640 1420 -640 {lab=FN}
N 1420 -640 1740 -640 {lab=FN}
N 380 -580 620 -580 {lab=FP}
N 620 -580 940 -580 {lab=FP}
N 940 -580 1260 -580 {lab=FP}
N 1260 -580 1580 -580 {lab=FP}
N 1580 -580 1900 -580 {lab=FP}
N 1900 -580 2060 -580 {lab=FP}
N -100 -120 20 -120 {lab=VTR}
N 20 -120 140 -120 {lab=VTR}
N 140 -120 180 -120 {lab=VTR}
N 180 -120 420 -120 {lab=VTR}
N 420 -120 740 -120 {lab=VTR}
N 740 -120 1060 -120 {lab=VTR}
N 1060 -120 1380 -120 {lab=VTR}
N 1380 -120 1700 -120 {lab=VTR}
N 1700 -120 2020 -120 {lab=VTR}

T {Leg from the tail's device} -120 -780 0 0 0.4 0.4 {}
T {8 x the tail's device in series: I_T/16} -120 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -650 0 0 {name=MLEG0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=MLEG1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -510 0 0 {name=MLEG2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MLEG3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -370 0 0 {name=MLEG4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MLEG5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -230 0 0 {name=MLEG6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=MLEG7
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
N 20 -700 20 -680 {lab=VIN}
N 20 -650 20 -680 {lab=VIN}
N 20 -620 20 -610 {lab=leg1}
C {lab_wire.sym} 20 -615 3 0 {name=l1 sig_type=std_logic lab=leg1}
N 20 -550 20 -540 {lab=leg2}
C {lab_wire.sym} 20 -545 3 0 {name=l2 sig_type=std_logic lab=leg2}
N 20 -480 20 -470 {lab=leg3}
C {lab_wire.sym} 20 -475 3 0 {name=l3 sig_type=std_logic lab=leg3}
N 20 -410 20 -400 {lab=leg4}
C {lab_wire.sym} 20 -405 3 0 {name=l39 sig_type=std_logic lab=leg4}
N 20 -340 20 -330 {lab=leg5}
C {lab_wire.sym} 20 -335 3 0 {name=l40 sig_type=std_logic lab=leg5}
N 20 -270 20 -260 {lab=leg6}
C {lab_wire.sym} 20 -265 3 0 {name=l41 sig_type=std_logic lab=leg6}
N 20 -200 20 -190 {lab=leg7}
C {lab_wire.sym} 20 -195 3 0 {name=l42 sig_type=std_logic lab=leg7}
N 20 -130 20 -120 {lab=VTR}
N 20 -580 60 -580 {lab=VIN}
C {lab_pin.sym} 60 -580 0 1 {name=l4 sig_type=std_logic lab=VIN}
N 20 -510 60 -510 {lab=VIN}
C {lab_pin.sym} 60 -510 0 1 {name=l5 sig_type=std_logic lab=VIN}
N 20 -440 60 -440 {lab=VIN}
C {lab_pin.sym} 60 -440 0 1 {name=l6 sig_type=std_logic lab=VIN}
N 20 -370 60 -370 {lab=VIN}
C {lab_pin.sym} 60 -370 0 1 {name=l43 sig_type=std_logic lab=VIN}
N 20 -300 60 -300 {lab=VIN}
C {lab_pin.sym} 60 -300 0 1 {name=l44 sig_type=std_logic lab=VIN}
N 20 -230 60 -230 {lab=VIN}
C {lab_pin.sym} 60 -230 0 1 {name=l45 sig_type=std_logic lab=VIN}
N 20 -160 60 -160 {lab=VIN}
C {lab_pin.sym} 60 -160 0 1 {name=l46 sig_type=std_logic lab=VIN}
N -100 -620 -60 -620 {lab=VBP}
N -60 -650 -20 -650 {lab=VBP}
N -60 -580 -20 -580 {lab=VBP}
N -60 -510 -20 -510 {lab=VBP}
N -60 -440 -20 -440 {lab=VBP}
N -60 -370 -20 -370 {lab=VBP}
N -60 -300 -20 -300 {lab=VBP}
N -60 -230 -20 -230 {lab=VBP}
N -60 -160 -20 -160 {lab=VBP}
N -60 -650 -60 -620 {lab=VBP}
N -60 -620 -60 -580 {lab=VBP}
N -60 -580 -60 -510 {lab=VBP}
N -60 -510 -60 -440 {lab=VBP}
N -60 -440 -60 -370 {lab=VBP}
N -60 -370 -60 -300 {lab=VBP}
N -60 -300 -60 -230 {lab=VBP}
N -60 -230 -60 -160 {lab=VBP}

T {Unit diode} 150 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MD[0:19]
L=10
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
T {VTR diode, 20 units: I_u = leg/20, 2 mV a code} 230 -160 0 0 0.2 0.2 {}
N 220 -230 220 -260 {lab=VTR}
N 220 -260 140 -260 {lab=VTR}
N 140 -260 140 -120 {lab=VTR}
N 180 -200 180 -120 {lab=VTR}
N 220 -200 220 -170 {lab=VSS}
N 220 -170 220 -40 {lab=VSS}

T {Unit sinks} 470 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MU0_0
L=10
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
T {unit sink: drain held by the cascodes} 470 -160 0 0 0.2 0.2 {}
N 460 -340 460 -230 {lab=U0}
N 420 -200 420 -120 {lab=VTR}
N 460 -200 460 -170 {lab=VSS}
N 460 -170 460 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -200 0 0 {name=MU1[0:1]
L=10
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
T {2 units of bit 1} 790 -160 0 0 0.2 0.2 {}
N 780 -340 780 -230 {lab=U1}
N 740 -200 740 -120 {lab=VTR}
N 780 -200 780 -170 {lab=VSS}
N 780 -170 780 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=MU2[0:3]
L=10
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
T {4 units of bit 2} 1110 -160 0 0 0.2 0.2 {}
N 1100 -340 1100 -230 {lab=U2}
N 1060 -200 1060 -120 {lab=VTR}
N 1100 -200 1100 -170 {lab=VSS}
N 1100 -170 1100 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MU3[0:7]
L=10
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
T {8 units of bit 3} 1430 -160 0 0 0.2 0.2 {}
N 1420 -340 1420 -230 {lab=U3}
N 1380 -200 1380 -120 {lab=VTR}
N 1420 -200 1420 -170 {lab=VSS}
N 1420 -170 1420 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -200 0 0 {name=MU4[0:15]
L=10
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
T {16 units of bit 4} 1750 -160 0 0 0.2 0.2 {}
N 1740 -340 1740 -230 {lab=U4}
N 1700 -200 1700 -120 {lab=VTR}
N 1740 -200 1740 -170 {lab=VSS}
N 1740 -170 1740 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -200 0 0 {name=MUF_0
L=10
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
T {fixed unit, always on FP} 2070 -160 0 0 0.2 0.2 {}
N 2060 -300 2060 -230 {lab=UF}
N 2020 -200 2020 -120 {lab=VTR}
N 2060 -200 2060 -170 {lab=VSS}
N 2060 -170 2060 -40 {lab=VSS}

T {Steering switches} 440 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -420 0 0 {name=MSN0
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
T {to FN when TRIM0 high} 470 -375 0 0 0.2 0.2 {}
N 460 -450 460 -640 {lab=FN}
N 420 -420 400 -420 {lab=TRIM0}
N 400 -420 400 -480 {lab=TRIM0}
C {lab_pin.sym} 400 -480 1 0 {name=l7 sig_type=std_logic lab=TRIM0}
N 460 -420 500 -420 {lab=VSS}
C {lab_pin.sym} 500 -420 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=MSP0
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
T {pA: no drop to match} 630 -375 0 0 0.2 0.2 {}
N 620 -450 620 -580 {lab=FP}
N 580 -420 560 -420 {lab=TB0}
N 560 -420 560 -480 {lab=TB0}
C {lab_pin.sym} 560 -480 1 0 {name=l8 sig_type=std_logic lab=TB0}
N 620 -420 660 -420 {lab=VSS}
C {lab_pin.sym} 660 -420 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 460 -390 460 -340 {lab=U0}
N 460 -340 620 -340 {lab=U0}
N 620 -390 620 -340 {lab=U0}
C {lab_wire.sym} 540 -340 0 0 {name=l11 sig_type=std_logic lab=U0}

C {sky130_fd_pr/nfet_01v8.sym} 760 -420 0 0 {name=MSN1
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
N 780 -450 780 -640 {lab=FN}
N 740 -420 720 -420 {lab=TRIM1}
N 720 -420 720 -480 {lab=TRIM1}
C {lab_pin.sym} 720 -480 1 0 {name=l12 sig_type=std_logic lab=TRIM1}
N 780 -420 820 -420 {lab=VSS}
C {lab_pin.sym} 820 -420 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -420 0 0 {name=MSP1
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
N 940 -450 940 -580 {lab=FP}
N 900 -420 880 -420 {lab=TB1}
N 880 -420 880 -480 {lab=TB1}
C {lab_pin.sym} 880 -480 1 0 {name=l13 sig_type=std_logic lab=TB1}
N 940 -420 980 -420 {lab=VSS}
C {lab_pin.sym} 980 -420 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 780 -390 780 -340 {lab=U1}
N 780 -340 940 -340 {lab=U1}
N 940 -390 940 -340 {lab=U1}
C {lab_wire.sym} 860 -340 0 0 {name=l16 sig_type=std_logic lab=U1}

C {sky130_fd_pr/nfet_01v8.sym} 1080 -420 0 0 {name=MSN2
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
N 1100 -450 1100 -640 {lab=FN}
N 1060 -420 1040 -420 {lab=TRIM2}
N 1040 -420 1040 -480 {lab=TRIM2}
C {lab_pin.sym} 1040 -480 1 0 {name=l17 sig_type=std_logic lab=TRIM2}
N 1100 -420 1140 -420 {lab=VSS}
C {lab_pin.sym} 1140 -420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=MSP2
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
N 1260 -450 1260 -580 {lab=FP}
N 1220 -420 1200 -420 {lab=TB2}
N 1200 -420 1200 -480 {lab=TB2}
C {lab_pin.sym} 1200 -480 1 0 {name=l18 sig_type=std_logic lab=TB2}
N 1260 -420 1300 -420 {lab=VSS}
C {lab_pin.sym} 1300 -420 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1100 -390 1100 -340 {lab=U2}
N 1100 -340 1260 -340 {lab=U2}
N 1260 -390 1260 -340 {lab=U2}
C {lab_wire.sym} 1180 -340 0 0 {name=l21 sig_type=std_logic lab=U2}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MSN3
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
N 1420 -450 1420 -640 {lab=FN}
N 1380 -420 1360 -420 {lab=TRIM3}
N 1360 -420 1360 -480 {lab=TRIM3}
C {lab_pin.sym} 1360 -480 1 0 {name=l22 sig_type=std_logic lab=TRIM3}
N 1420 -420 1460 -420 {lab=VSS}
C {lab_pin.sym} 1460 -420 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -420 0 0 {name=MSP3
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
N 1580 -450 1580 -580 {lab=FP}
N 1540 -420 1520 -420 {lab=TB3}
N 1520 -420 1520 -480 {lab=TB3}
C {lab_pin.sym} 1520 -480 1 0 {name=l23 sig_type=std_logic lab=TB3}
N 1580 -420 1620 -420 {lab=VSS}
C {lab_pin.sym} 1620 -420 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1420 -390 1420 -340 {lab=U3}
N 1420 -340 1580 -340 {lab=U3}
N 1580 -390 1580 -340 {lab=U3}
C {lab_wire.sym} 1500 -340 0 0 {name=l26 sig_type=std_logic lab=U3}

C {sky130_fd_pr/nfet_01v8.sym} 1720 -420 0 0 {name=MSN4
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
T {sign bit: to FP on TRIM4} 1750 -375 0 0 0.2 0.2 {}
N 1740 -450 1740 -640 {lab=FN}
N 1700 -420 1680 -420 {lab=TB4}
N 1680 -420 1680 -480 {lab=TB4}
C {lab_pin.sym} 1680 -480 1 0 {name=l27 sig_type=std_logic lab=TB4}
N 1740 -420 1780 -420 {lab=VSS}
C {lab_pin.sym} 1780 -420 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -420 0 0 {name=MSP4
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
N 1900 -450 1900 -580 {lab=FP}
N 1860 -420 1840 -420 {lab=TRIM4}
N 1840 -420 1840 -480 {lab=TRIM4}
C {lab_pin.sym} 1840 -480 1 0 {name=l28 sig_type=std_logic lab=TRIM4}
N 1900 -420 1940 -420 {lab=VSS}
C {lab_pin.sym} 1940 -420 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1740 -390 1740 -340 {lab=U4}
N 1740 -340 1900 -340 {lab=U4}
N 1900 -390 1900 -340 {lab=U4}
C {lab_wire.sym} 1820 -340 0 0 {name=l31 sig_type=std_logic lab=U4}

C {sky130_fd_pr/nfet_01v8.sym} 2040 -420 0 0 {name=MSF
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
T {fixed unit's switch, always on} 2070 -375 0 0 0.2 0.2 {}
N 2060 -450 2060 -580 {lab=FP}
N 2020 -420 2000 -420 {lab=VIN}
N 2000 -420 2000 -700 {lab=VIN}
N 2060 -420 2100 -420 {lab=VSS}
C {lab_pin.sym} 2100 -420 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 2060 -390 2060 -300 {lab=UF}
C {lab_wire.sym} 2060 -300 3 0 {name=l33 sig_type=std_logic lab=UF}

T {Bit inverters} 2260 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -480 0 0 {name=MIP0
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -320 0 0 {name=MIN0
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt for 0.8 V; L=4 limits leak} 2330 -280 0 0 0.2 0.2 {}
N 2320 -700 2320 -510 {lab=VIN}
N 2320 -480 2320 -510 {lab=VIN}
N 2280 -480 2280 -420 {lab=TRIM0}
N 2280 -420 2280 -320 {lab=TRIM0}
N 2280 -420 2240 -420 {lab=TRIM0}
N 2320 -450 2320 -380 {lab=TB0}
N 2320 -380 2320 -350 {lab=TB0}
N 2320 -380 2360 -380 {lab=TB0}
C {lab_pin.sym} 2360 -380 0 1 {name=l34 sig_type=std_logic lab=TB0}
N 2320 -320 2320 -290 {lab=VSS}
N 2320 -290 2320 -40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -480 0 0 {name=MIP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -320 0 0 {name=MIN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2540 -700 2540 -510 {lab=VIN}
N 2540 -480 2540 -510 {lab=VIN}
N 2500 -480 2500 -420 {lab=TRIM1}
N 2500 -420 2500 -320 {lab=TRIM1}
N 2500 -420 2460 -420 {lab=TRIM1}
N 2540 -450 2540 -380 {lab=TB1}
N 2540 -380 2540 -350 {lab=TB1}
N 2540 -380 2580 -380 {lab=TB1}
C {lab_pin.sym} 2580 -380 0 1 {name=l35 sig_type=std_logic lab=TB1}
N 2540 -320 2540 -290 {lab=VSS}
N 2540 -290 2540 -40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -480 0 0 {name=MIP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -320 0 0 {name=MIN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2760 -700 2760 -510 {lab=VIN}
N 2760 -480 2760 -510 {lab=VIN}
N 2720 -480 2720 -420 {lab=TRIM2}
N 2720 -420 2720 -320 {lab=TRIM2}
N 2720 -420 2680 -420 {lab=TRIM2}
N 2760 -450 2760 -380 {lab=TB2}
N 2760 -380 2760 -350 {lab=TB2}
N 2760 -380 2800 -380 {lab=TB2}
C {lab_pin.sym} 2800 -380 0 1 {name=l36 sig_type=std_logic lab=TB2}
N 2760 -320 2760 -290 {lab=VSS}
N 2760 -290 2760 -40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -480 0 0 {name=MIP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -320 0 0 {name=MIN3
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2980 -700 2980 -510 {lab=VIN}
N 2980 -480 2980 -510 {lab=VIN}
N 2940 -480 2940 -420 {lab=TRIM3}
N 2940 -420 2940 -320 {lab=TRIM3}
N 2940 -420 2900 -420 {lab=TRIM3}
N 2980 -450 2980 -380 {lab=TB3}
N 2980 -380 2980 -350 {lab=TB3}
N 2980 -380 3020 -380 {lab=TB3}
C {lab_pin.sym} 3020 -380 0 1 {name=l37 sig_type=std_logic lab=TB3}
N 2980 -320 2980 -290 {lab=VSS}
N 2980 -290 2980 -40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -480 0 0 {name=MIP4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 -320 0 0 {name=MIN4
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 3200 -700 3200 -510 {lab=VIN}
N 3200 -480 3200 -510 {lab=VIN}
N 3160 -480 3160 -420 {lab=TRIM4}
N 3160 -420 3160 -320 {lab=TRIM4}
N 3160 -420 3120 -420 {lab=TRIM4}
N 3200 -450 3200 -380 {lab=TB4}
N 3200 -380 3200 -350 {lab=TB4}
N 3200 -380 3240 -380 {lab=TB4}
C {lab_pin.sym} 3240 -380 0 1 {name=l38 sig_type=std_logic lab=TB4}
N 3200 -320 3200 -290 {lab=VSS}
N 3200 -290 3200 -40 {lab=VSS}
