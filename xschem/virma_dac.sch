v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT MIRROR} -1300 -240 0 0 0.4 0.4 {}
T {PMOS DIODE} -560 -240 0 0 0.4 0.4 {}
T {BASE} 140 -240 0 0 0.4 0.4 {}
T {BIT 0} 540 -240 0 0 0.4 0.4 {}
T {BIT 1} 1140 -240 0 0 0.4 0.4 {}
T {BIT 2} 1740 -240 0 0 0.4 0.4 {}
T {BIT 3} 2340 -240 0 0 0.4 0.4 {}
T {BIT 4} 2940 -240 0 0 0.4 0.4 {}
T {COMPARATOR BIAS} 3440 -240 0 0 0.4 0.4 {}
T {MASTER AND FILTER} 3730 -240 0 0 0.4 0.4 {}
T {input diode, L=2 with
little gate area
for wake-up} -1290 440 0 0 0.2 0.2 {}
T {twice iref into the
pMOS diode, so vbp
slews at wake-up} -850 430 0 0 0.2 0.2 {}
T {diode units, iref/8 each} -540 -190 0 0 0.2 0.2 {}
T {MSP: copy of the steering
switch, holds each diode unit
at the output units' drain
voltage} -420 170 0 0 0.2 0.2 {}
T {base units, iref/8 each,
L=2 for output resistance,
area kept small for wake-up} 160 -190 0 0 0.2 0.2 {}
T {MSB: always-on copy of
the steering switch, same
drain bias as the bit units} 290 170 0 0 0.2 0.2 {}
T {bit 0 unit, as a base unit} 560 -190 0 0 0.2 0.2 {}
T {MSD: dump switch, as MSM,
so the unit drain stays put
MSM: steering switch, small,
carries only 2.5 uA} 900 170 0 0 0.2 0.2 {}
T {code inverter,
minimum length} 900 400 0 0 0.2 0.2 {}
T {bit 1 units, as the base units} 1160 -190 0 0 0.2 0.2 {}
T {MSD: dump switch, as MSM,
so the unit drain stays put
MSM: steering switch, small,
carries only 2.5 uA} 1500 170 0 0 0.2 0.2 {}
T {code inverter,
minimum length} 1500 400 0 0 0.2 0.2 {}
T {bit 2 units, as the base units} 1760 -190 0 0 0.2 0.2 {}
T {MSD: dump switch, as MSM,
so the unit drain stays put
MSM: steering switch, small,
carries only 2.5 uA} 2100 170 0 0 0.2 0.2 {}
T {code inverter,
minimum length} 2100 400 0 0 0.2 0.2 {}
T {bit 3 units, as the base units} 2360 -190 0 0 0.2 0.2 {}
T {MSD: dump switch, as MSM,
so the unit drain stays put
MSM: steering switch, small,
carries only 2.5 uA} 2700 170 0 0 0.2 0.2 {}
T {code inverter,
minimum length} 2700 400 0 0 0.2 0.2 {}
T {bit 4 units, as the base units} 2960 -190 0 0 0.2 0.2 {}
T {MSD: dump switch, as MSM,
so the unit drain stays put
MSM: steering switch, small,
carries only 2.5 uA} 3300 170 0 0 0.2 0.2 {}
T {code inverter,
minimum length} 3300 400 0 0 0.2 0.2 {}
T {4 x iref/8 = iref/2} 3460 -190 0 0 0.2 0.2 {}
T {comparator bias
diode, mirrored by
W=2 L=1 units} 3540 500 0 0 0.2 0.2 {}
T {master units,
the core's
mirror unit} 3740 290 0 0 0.2 0.2 {}
T {31 kohm, 15 x the master's 1/gm,
so the filter's charge barely
loads vmaster} 4220 250 0 0 0.2 0.2 {}
T {0.5 pF, 15 ns
with R1, bottom
plate on vss} 4155 460 0 0 0.2 0.2 {}
T {15 kohm, about 11 ns with
C2 and the replica gates} 4470 390 0 0 0.2 0.2 {}
T {0.5 pF, bottom
plate on vss} 4620 550 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1400 -100 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 760 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 390 0 0 {name=p3 lab=iref_int}
C {devices/ipin.sym} -1400 700 0 0 {name=p4 lab=code4}
C {devices/ipin.sym} -1400 670 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -1400 640 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -1400 610 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -1400 580 0 0 {name=p8 lab=code0}
C {devices/opin.sym} 4800 230 0 0 {name=p9 lab=vmaster}
C {devices/opin.sym} 4800 500 0 0 {name=p10 lab=vbn}
C {devices/opin.sym} 4800 60 0 0 {name=p11 lab=vbp}
C {devices/opin.sym} 4800 120 0 0 {name=p12 lab=vbc}
N -1400 -100 3520 -100 {}
N -1400 760 4600 760 {}
N -880 60 4800 60 {}
N 220 230 4800 230 {}
N -1400 580 880 580 {}
N -1400 610 1480 610 {}
N -1400 640 2080 640 {}
N -1400 670 2680 670 {}
N -1400 700 3280 700 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 450 0 0 {name=MIN[3:0]
L=2
W=8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -1400 390 -960 390 {}
N -1080 390 -1080 420 {}
N -1120 450 -1120 390 {}
N -1080 450 -1080 480 {}
N -1080 480 -1080 760 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 450 0 0 {name=MIP[7:0]
L=2
W=8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -960 390 -960 450 {}
N -960 450 -920 450 {}
N -880 420 -880 60 {}
N -880 450 -880 480 {}
N -880 480 -880 760 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MPD[15:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -480 -100 -480 -30 {}
N -480 -30 -480 0 {}
N -520 0 -520 60 {}
N -480 30 -480 120 {bus=true}
C {devices/lab_wire.sym} -480 100 3 0 {name=l1 sig_type=std_logic lab=diode[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} -460 150 0 1 {name=MSP[15:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -480 150 -550 150 {}
N -550 150 -550 -100 {}
N -440 150 -440 760 {}
N -480 180 -480 250 {}
N -480 250 -580 250 {}
N -580 250 -580 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB[7:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -100 220 -30 {}
N 220 -30 220 0 {}
N 180 0 180 60 {}
N 220 30 220 120 {bus=true}
C {devices/lab_wire.sym} 220 100 3 0 {name=l2 sig_type=std_logic lab=base[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 240 150 0 1 {name=MSB[7:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 150 150 150 {}
N 150 150 150 -100 {}
N 260 150 260 760 {}
N 220 180 220 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 380 0 1 {name=MIVP0
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 1 {name=MIVN0
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 -100 820 350 {}
N 820 350 820 380 {}
N 820 410 820 450 {}
N 820 430 720 430 {}
N 820 480 820 510 {}
N 820 510 820 760 {}
N 860 380 880 380 {}
N 880 380 880 480 {}
N 880 480 860 480 {}
N 880 480 880 580 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPU0
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -100 620 -30 {}
N 620 -30 620 0 {}
N 580 0 580 60 {}
N 620 30 620 90 {}
N 620 90 620 120 {}
N 620 90 760 90 {}
N 760 90 760 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 150 0 0 {name=MSM0
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 760 180 760 230 {}
N 760 150 820 150 {}
N 720 150 720 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 150 0 1 {name=MSD0
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 150 550 150 {}
N 550 150 550 -100 {}
N 620 180 620 760 {}
N 660 150 660 580 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 380 0 1 {name=MIVP1
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 1 {name=MIVN1
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -100 1420 350 {}
N 1420 350 1420 380 {}
N 1420 410 1420 450 {}
N 1420 430 1320 430 {}
N 1420 480 1420 510 {}
N 1420 510 1420 760 {}
N 1460 380 1480 380 {}
N 1480 380 1480 480 {}
N 1480 480 1460 480 {}
N 1480 480 1480 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU1[1:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -100 1220 -30 {}
N 1220 -30 1220 0 {}
N 1180 0 1180 60 {}
N 1220 30 1220 90 {bus=true}
N 1220 90 1220 120 {bus=true}
N 1220 90 1360 90 {bus=true}
N 1360 90 1360 120 {bus=true}
C {devices/lab_wire.sym} 1300 90 0 0 {name=l3 sig_type=std_logic lab=cell1_[1:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1340 150 0 0 {name=MSM1[1:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1360 180 1360 230 {}
N 1360 150 1420 150 {}
N 1320 150 1320 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 1 {name=MSD1[1:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 150 1150 150 {}
N 1150 150 1150 -100 {}
N 1220 180 1220 760 {}
N 1260 150 1260 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 380 0 1 {name=MIVP2
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 480 0 1 {name=MIVN2
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 -100 2020 350 {}
N 2020 350 2020 380 {}
N 2020 410 2020 450 {}
N 2020 430 1920 430 {}
N 2020 480 2020 510 {}
N 2020 510 2020 760 {}
N 2060 380 2080 380 {}
N 2080 380 2080 480 {}
N 2080 480 2060 480 {}
N 2080 480 2080 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPU2[3:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 -100 1820 -30 {}
N 1820 -30 1820 0 {}
N 1780 0 1780 60 {}
N 1820 30 1820 90 {bus=true}
N 1820 90 1820 120 {bus=true}
N 1820 90 1960 90 {bus=true}
N 1960 90 1960 120 {bus=true}
C {devices/lab_wire.sym} 1900 90 0 0 {name=l4 sig_type=std_logic lab=cell2_[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1940 150 0 0 {name=MSM2[3:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1960 180 1960 230 {}
N 1960 150 2020 150 {}
N 1920 150 1920 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 150 0 1 {name=MSD2[3:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 150 1750 150 {}
N 1750 150 1750 -100 {}
N 1820 180 1820 760 {}
N 1860 150 1860 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 380 0 1 {name=MIVP3
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 480 0 1 {name=MIVN3
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2620 -100 2620 350 {}
N 2620 350 2620 380 {}
N 2620 410 2620 450 {}
N 2620 430 2520 430 {}
N 2620 480 2620 510 {}
N 2620 510 2620 760 {}
N 2660 380 2680 380 {}
N 2680 380 2680 480 {}
N 2680 480 2660 480 {}
N 2680 480 2680 670 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPU3[7:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 -100 2420 -30 {}
N 2420 -30 2420 0 {}
N 2380 0 2380 60 {}
N 2420 30 2420 90 {bus=true}
N 2420 90 2420 120 {bus=true}
N 2420 90 2560 90 {bus=true}
N 2560 90 2560 120 {bus=true}
C {devices/lab_wire.sym} 2500 90 0 0 {name=l5 sig_type=std_logic lab=cell3_[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 2540 150 0 0 {name=MSM3[7:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2560 180 2560 230 {}
N 2560 150 2620 150 {}
N 2520 150 2520 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 150 0 1 {name=MSD3[7:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 150 2350 150 {}
N 2350 150 2350 -100 {}
N 2420 180 2420 760 {}
N 2460 150 2460 670 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 380 0 1 {name=MIVP4
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3240 480 0 1 {name=MIVN4
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3220 -100 3220 350 {}
N 3220 350 3220 380 {}
N 3220 410 3220 450 {}
N 3220 430 3120 430 {}
N 3220 480 3220 510 {}
N 3220 510 3220 760 {}
N 3260 380 3280 380 {}
N 3280 380 3280 480 {}
N 3280 480 3260 480 {}
N 3280 480 3280 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPU4[15:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3020 -100 3020 -30 {}
N 3020 -30 3020 0 {}
N 2980 0 2980 60 {}
N 3020 30 3020 90 {bus=true}
N 3020 90 3020 120 {bus=true}
N 3020 90 3160 90 {bus=true}
N 3160 90 3160 120 {bus=true}
C {devices/lab_wire.sym} 3100 90 0 0 {name=l6 sig_type=std_logic lab=cell4_[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 3140 150 0 0 {name=MSM4[15:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3160 180 3160 230 {}
N 3160 150 3220 150 {}
N 3120 150 3120 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 150 0 1 {name=MSD4[15:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3020 150 2950 150 {}
N 2950 150 2950 -100 {}
N 3020 180 3020 760 {}
N 3060 150 3060 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPC[3:0]
L=2
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3520 -100 3520 -30 {}
N 3520 -30 3520 0 {}
N 3480 0 3480 60 {}
N 3520 30 3520 420 {}
N 3520 120 4800 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 450 0 0 {name=MC
L=1
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3480 450 3480 390 {}
N 3480 390 3520 390 {}
N 3520 450 3520 480 {}
N 3520 480 3520 760 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 450 0 0 {name=MM0
L=0.5
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3800 450 0 0 {name=MM1
L=0.5
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3900 450 0 0 {name=MM2
L=0.5
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 450 0 0 {name=MM3
L=0.5
W=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3720 230 3720 390 {}
N 3680 390 4020 390 {}
N 3720 390 3720 420 {}
N 3820 390 3820 420 {}
N 3920 390 3920 420 {}
N 4020 390 4020 420 {}
N 3680 450 3680 390 {}
N 3780 450 3780 390 {}
N 3880 450 3880 390 {}
N 3980 450 3980 390 {}
N 3720 450 3720 480 {}
N 3720 480 3720 760 {}
N 3820 450 3820 480 {}
N 3820 480 3820 760 {}
N 3920 450 3920 480 {}
N 3920 480 3920 760 {}
N 4020 450 4020 480 {}
N 4020 480 4020 760 {}
C {sky130_fd_pr/res_high_po.sym} 4200 290 0 0 {name=R1
W=0.35
L=28
model=res_high_po
spiceprefix=X
mult=1}
N 4200 230 4200 260 {}
N 4180 290 4140 290 {}
N 4140 290 4140 760 {}
N 4200 320 4200 350 {}
N 4200 350 4450 350 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 410 0 0 {name=C1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 4300 350 4300 380 {}
N 4300 440 4300 760 {}
C {sky130_fd_pr/res_high_po.sym} 4450 410 0 0 {name=R2
W=0.35
L=14
model=res_high_po
spiceprefix=X
mult=1}
N 4450 350 4450 380 {}
N 4430 410 4410 410 {}
N 4410 410 4410 760 {}
N 4450 440 4450 500 {}
N 4450 500 4800 500 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 560 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 4600 500 4600 530 {}
N 4600 590 4600 760 {}
