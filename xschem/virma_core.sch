v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIGNAL PATH} -680 -1000 0 0 0.5 0.5 {}
T {GM REPLICA AND SENSE OUTPUTS} 1060 -1000 0 0 0.5 0.5 {}
T {W 240 L 0.25 nf 48: gm + gmb near 20 mS at 1 mA
sets Zin, 5 um fingers, L 0.25 for gds and 1/f} 100 -20 0 0 0.2 0.2 {}
T {W 25 L 0.4 nf 5: ga near 4 mS at 10/24 of the
stack, VGS for headroom, overdrive for IIP3,
Cgs 50 fF} 90 -360 0 0 0.2 0.2 {}
T {5 k: 50 ns with CDEC, 0.6 % of the noise} -470 30 0 0 0.2 0.2 {}
T {10 pF, 20 times the gate C of MB} -130 50 0 0 0.2 0.2 {}
T {14 k: 70 ns with CC} -470 -270 0 0 0.2 0.2 {}
T {5 pF, bottom plate on the MA gate} -230 -170 0 0 0.2 0.2 {}
T {sink units of 1.3 k, 214 ohm in parallel
for headroom at 1.62 V} 50 180 0 0 0.2 0.2 {}
T {16 ohm damps rf_out near 10 GHz,
10 ps with the load} 370 -130 0 0 0.2 0.2 {}
T {20 k: 40 ns with CLF, replica noise
28 dB down at 100 MHz} -470 -620 0 0 0.2 0.2 {}
T {2 pF to vdd holds the bleed VSG} -80 -760 0 0 0.2 0.2 {}
T {bleed units at 2 Idac, 14/24 of the MB current
in all; short for VSG at 1.62 V, narrow to keep
rf_out light} 400 -560 0 0 0.2 0.2 {}
T {2.2 k each, 0.22 V at tt; on one sl node they
act as 310 ohm, quieter than a bare pMOS} 360 -730 0 0 0.2 0.2 {}
T {master units on the unfiltered vmaster} 1130 -220 0 0 0.2 0.2 {}
T {diode, L 1
for mirror
accuracy} 1130 -850 0 0 0.2 0.2 {}
T {2 Idac into M1} 1280 -850 0 0 0.2 0.2 {}
T {I1 into MN1D} 1580 -850 0 0 0.2 0.2 {}
T {I1 onto sense_p} 1880 -850 0 0 0.2 0.2 {}
T {diode for I2,
L 1, twice
its copies} 1430 -850 0 0 0.2 0.2 {}
T {I2 into MN2D} 1730 -850 0 0 0.2 0.2 {}
T {I2 onto
sense_n} 2030 -850 0 0 0.2 0.2 {}
T {MB/12 at MB
density} 1190 -200 0 0 0.2 0.2 {}
T {K = 4 units
of M1} 1470 -330 0 0 0.2 0.2 {}
T {two R_ref units in parallel, each
8 % short of the 50 ohm balance, so the
search lands two codes higher for gain
at ss_cold under mismatch} 1440 -110 0 0 0.2 0.2 {}
T {L 1 for ro} 1580 -220 0 0 0.2 0.2 {}
T {L 1 for ro} 1730 -220 0 0 0.2 0.2 {}
T {I2 out of
sense_p} 1880 -220 0 0 0.2 0.2 {}
T {I1 out of
sense_n} 2030 -220 0 0 0.2 0.2 {}
T {100 k loads: a code
step over 100 mV} 2290 -330 0 0 0.2 0.2 {}
T {15 k: sense common mode near
0.5 V under vdd, off in power-down} 2170 -720 0 0 0.2 0.2 {}
T {Idac/4 through RCM. The gates take vmaster, not the
filtered vbn: a common-mode drift after a code step
leaks into the difference through the mirrors' Early effect.} 2320 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 500 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -700 100 0 1 {name=p3 lab=rf_in}
C {devices/iopin.sym} 800 -150 0 0 {name=p4 lab=rf_out}
C {devices/iopin.sym} -700 470 0 1 {name=p5 lab=vmaster}
C {devices/iopin.sym} -700 0 0 1 {name=p6 lab=vgb}
C {devices/iopin.sym} -700 -300 0 1 {name=p7 lab=vga}
C {devices/iopin.sym} 2650 -500 0 0 {name=p8 lab=sense_p}
C {devices/iopin.sym} 2650 -460 0 0 {name=p9 lab=sense_n}
C {devices/iopin.sym} -700 -650 0 1 {name=p10 lab=vbl}
C {devices/iopin.sym} 800 -250 0 0 {name=p11 lab=core_out}
C {devices/ipin.sym} -700 700 0 0 {name=p12 lab=gain_lo}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB
L=0.25
W=240
nf=48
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA
L=0.4
W=25
nf=5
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
C {sky130_fd_pr/res_high_po.sym} -400 0 3 0 {name=RG
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 60 0 0 {name=CDEC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -400 -300 3 0 {name=RA
W=0.35
L=13.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -150 2 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 200 0 0 {name=RS[6:1]
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_po.sym} 400 -150 3 0 {name=RO
W=5
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -650 3 0 {name=RLF
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -720 2 0 {name=CLF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPL[7:1]
L=0.25
W=12
nf=3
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
C {sky130_fd_pr/res_high_po.sym} 320 -700 0 0 {name=RL[7:1]
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MNM[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -750 0 0 {name=MPM0
L=1
W=10
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1250 -750 0 0 {name=MPM1
L=1
W=20
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 1850 -750 0 0 {name=MPM2
L=1
W=10
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1550 -750 0 0 {name=MPM3
L=1
W=10
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1250 -300 0 0 {name=M1
L=0.25
W=20
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M2[3:0]
L=0.25
W=20
nf=4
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
C {sky130_fd_pr/res_high_po.sym} 1420 -150 0 0 {name=RREF[1:0]
W=2
L=5.0
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -750 0 0 {name=MPC0
L=1
W=20
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -750 0 0 {name=MPC1
L=1
W=10
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -750 0 0 {name=MPC2
L=1
W=10
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1550 -300 0 0 {name=MN1D
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MN1O
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MN2D
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1850 -300 0 0 {name=MN2O
L=1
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
C {sky130_fd_pr/res_high_po.sym} 2250 -250 0 1 {name=RLP
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2350 -250 0 1 {name=RLN
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2150 -650 0 0 {name=RCM
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2250 100 0 0 {name=MNC[2:1]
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
C {devices/lab_wire.sym} -300 0 0 0 {name=l1 sig_type=std_logic lab=gb}
C {devices/lab_wire.sym} -320 -300 0 0 {name=l2 sig_type=std_logic lab=ga}
C {devices/lab_wire.sym} -300 -650 0 0 {name=l3 sig_type=std_logic lab=blf}
C {devices/lab_wire.sym} 320 -600 3 0 {name=l4 sig_type=std_logic lab=sl}
C {devices/lab_wire.sym} 1180 -650 0 0 {name=l5 sig_type=std_logic lab=pmas}
C {devices/lab_wire.sym} 1310 -400 0 0 {name=l6 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} 1500 -620 0 0 {name=l7 sig_type=std_logic lab=pc}
C {devices/lab_wire.sym} 1420 -230 3 0 {name=l8 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 1640 -420 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1760 -380 0 0 {name=l10 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 2200 -150 0 0 {name=l11 sig_type=std_logic lab=vcm}
N -700 -900 2200 -900 {lab=vdd}
N -700 500 2460 500 {lab=vss}
N -480 -600 -480 500 {lab=vss}
N -480 440 250 440 {lab=vss}
N -700 -650 -640 -650 {lab=vbl}
N -470 -650 -430 -650 {lab=bleed_bias}
N -370 -650 -100 -650 {lab=blf}
N -100 -650 200 -650 {lab=blf}
N 200 -650 200 -500 {lab=blf}
N 200 -500 280 -500 {lab=blf}
N -100 -690 -100 -650 {lab=blf}
N -100 -750 -100 -900 {lab=vdd}
N -400 -630 -400 -600 {lab=vss}
N -400 -600 -480 -600 {lab=vss}
N -700 -300 -430 -300 {lab=vga}
N -370 -300 -250 -300 {lab=ga}
N -250 -300 -20 -300 {lab=ga}
N -250 -180 -250 -300 {lab=ga}
N -400 -280 -400 -250 {lab=vss}
N -400 -250 -480 -250 {lab=vss}
N -700 0 -430 0 {lab=vgb}
N -370 0 -150 0 {lab=gb}
N -150 0 -20 0 {lab=gb}
N -150 0 -150 30 {lab=gb}
N -400 20 -400 50 {lab=vss}
N -400 50 -480 50 {lab=vss}
N -150 90 -150 440 {lab=vss}
N -700 100 -250 100 {lab=rf_in}
N -250 100 20 100 {lab=rf_in}
N -250 -120 -250 100 {lab=rf_in}
N 20 30 20 100 {lab=rf_in}
N 20 100 20 170 {lab=rf_in}
N 20 230 20 440 {lab=vss}
N 0 200 0 260 {lab=vss}
N 0 260 20 260 {lab=vss}
N 20 0 80 0 {lab=vss}
N 80 0 80 440 {lab=vss}
N 20 -270 20 -150 {lab=core_out}
N 20 -150 20 -30 {lab=core_out}
N 20 -300 60 -300 {lab=core_out}
N 60 -300 60 -250 {lab=core_out}
N 60 -250 20 -250 {lab=core_out}
N 20 -330 20 -900 {lab=vdd}
N 20 -150 320 -150 {lab=core_out}
N 320 -150 370 -150 {lab=core_out}
N 320 -470 320 -250 {lab=core_out}
N 320 -250 320 -150 {lab=core_out}
N 320 -250 800 -250 {lab=core_out}
N 430 -150 800 -150 {lab=rf_out}
N 320 -670 320 -530 {lab=sl}
N 320 -730 320 -900 {lab=vdd}
N 320 -500 380 -500 {lab=vdd}
N 380 -500 380 -900 {lab=vdd}
N 300 -700 250 -700 {lab=vss}
N 250 -700 250 440 {lab=vss}
N -700 470 1040 470 {lab=vmaster}
N 1040 470 1040 -300 {lab=vmaster}
N 1040 -300 1080 -300 {lab=vmaster}
N 1040 470 2200 470 {lab=vmaster}
N 2200 470 2200 100 {lab=vmaster}
N 2200 100 2230 100 {lab=vmaster}
N 1120 440 2460 440 {lab=vss}
N 2460 440 2460 500 {lab=vss}
N 1120 -780 1120 -900 {lab=vdd}
N 1120 -750 1150 -750 {lab=vdd}
N 1150 -750 1150 -800 {lab=vdd}
N 1150 -800 1120 -800 {lab=vdd}
N 1270 -780 1270 -900 {lab=vdd}
N 1270 -750 1300 -750 {lab=vdd}
N 1300 -750 1300 -800 {lab=vdd}
N 1300 -800 1270 -800 {lab=vdd}
N 1420 -780 1420 -900 {lab=vdd}
N 1420 -750 1450 -750 {lab=vdd}
N 1450 -750 1450 -800 {lab=vdd}
N 1450 -800 1420 -800 {lab=vdd}
N 1570 -780 1570 -900 {lab=vdd}
N 1570 -750 1600 -750 {lab=vdd}
N 1600 -750 1600 -800 {lab=vdd}
N 1600 -800 1570 -800 {lab=vdd}
N 1720 -780 1720 -900 {lab=vdd}
N 1720 -750 1750 -750 {lab=vdd}
N 1750 -750 1750 -800 {lab=vdd}
N 1750 -800 1720 -800 {lab=vdd}
N 1870 -780 1870 -900 {lab=vdd}
N 1870 -750 1900 -750 {lab=vdd}
N 1900 -750 1900 -800 {lab=vdd}
N 1900 -800 1870 -800 {lab=vdd}
N 2020 -780 2020 -900 {lab=vdd}
N 2020 -750 2050 -750 {lab=vdd}
N 2050 -750 2050 -800 {lab=vdd}
N 2050 -800 2020 -800 {lab=vdd}
N 1080 -750 1080 -650 {lab=pmas}
N 1230 -750 1230 -650 {lab=pmas}
N 1530 -750 1530 -650 {lab=pmas}
N 1830 -750 1830 -650 {lab=pmas}
N 1080 -650 1120 -650 {lab=pmas}
N 1120 -650 1230 -650 {lab=pmas}
N 1230 -650 1530 -650 {lab=pmas}
N 1530 -650 1830 -650 {lab=pmas}
N 1380 -750 1380 -620 {lab=pc}
N 1680 -750 1680 -620 {lab=pc}
N 1980 -750 1980 -620 {lab=pc}
N 1380 -620 1420 -620 {lab=pc}
N 1420 -620 1680 -620 {lab=pc}
N 1680 -620 1980 -620 {lab=pc}
N 1120 -720 1120 -330 {lab=pmas}
N 1120 -270 1120 440 {lab=vss}
N 1120 -300 1150 -300 {lab=vss}
N 1150 -300 1150 -240 {lab=vss}
N 1150 -240 1120 -240 {lab=vss}
N 1270 -720 1270 -330 {lab=g1}
N 1230 -300 1230 -360 {lab=g1}
N 1230 -360 1270 -360 {lab=g1}
N 1270 -270 1270 440 {lab=vss}
N 1270 -300 1300 -300 {lab=vss}
N 1300 -300 1300 -240 {lab=vss}
N 1300 -240 1270 -240 {lab=vss}
N 1270 -400 1350 -400 {lab=g1}
N 1350 -400 1350 -300 {lab=g1}
N 1350 -300 1380 -300 {lab=g1}
N 1420 -720 1420 -330 {lab=pc}
N 1420 -270 1420 -180 {lab=s2}
N 1420 -120 1420 440 {lab=vss}
N 1400 -150 1400 -100 {lab=vss}
N 1400 -100 1420 -100 {lab=vss}
N 1420 -300 1460 -300 {lab=vss}
N 1460 -300 1460 -60 {lab=vss}
N 1460 -60 1420 -60 {lab=vss}
N 1570 -720 1570 -330 {lab=n1}
N 1530 -300 1530 -360 {lab=n1}
N 1530 -360 1570 -360 {lab=n1}
N 1570 -270 1570 440 {lab=vss}
N 1570 -300 1600 -300 {lab=vss}
N 1600 -300 1600 -240 {lab=vss}
N 1600 -240 1570 -240 {lab=vss}
N 1570 -420 1950 -420 {lab=n1}
N 1950 -420 1950 -300 {lab=n1}
N 1950 -300 1980 -300 {lab=n1}
N 1720 -720 1720 -330 {lab=n2}
N 1680 -300 1680 -360 {lab=n2}
N 1680 -360 1720 -360 {lab=n2}
N 1720 -270 1720 440 {lab=vss}
N 1720 -300 1750 -300 {lab=vss}
N 1750 -300 1750 -240 {lab=vss}
N 1750 -240 1720 -240 {lab=vss}
N 1720 -380 1800 -380 {lab=n2}
N 1800 -380 1800 -300 {lab=n2}
N 1800 -300 1830 -300 {lab=n2}
N 1870 -720 1870 -330 {lab=sense_p}
N 1870 -270 1870 440 {lab=vss}
N 1870 -300 1900 -300 {lab=vss}
N 1900 -300 1900 -240 {lab=vss}
N 1900 -240 1870 -240 {lab=vss}
N 2020 -720 2020 -330 {lab=sense_n}
N 2020 -270 2020 440 {lab=vss}
N 2020 -300 2050 -300 {lab=vss}
N 2050 -300 2050 -240 {lab=vss}
N 2050 -240 2020 -240 {lab=vss}
N 1870 -500 2250 -500 {lab=sense_p}
N 2250 -500 2250 -280 {lab=sense_p}
N 2250 -500 2650 -500 {lab=sense_p}
N 2020 -460 2350 -460 {lab=sense_n}
N 2350 -460 2350 -280 {lab=sense_n}
N 2350 -460 2650 -460 {lab=sense_n}
N 2250 -220 2250 -150 {lab=vcm}
N 2350 -220 2350 -150 {lab=vcm}
N 2150 -150 2250 -150 {lab=vcm}
N 2250 -150 2350 -150 {lab=vcm}
N 2270 -250 2300 -250 {lab=vss}
N 2300 -250 2300 -190 {lab=vss}
N 2300 -190 2420 -190 {lab=vss}
N 2370 -250 2420 -250 {lab=vss}
N 2420 -250 2420 440 {lab=vss}
N 2150 -680 2150 -900 {lab=vdd}
N 2150 -620 2150 -150 {lab=vcm}
N 2130 -650 2100 -650 {lab=vss}
N 2100 -650 2100 440 {lab=vss}
N 2270 70 2270 -150 {lab=vcm}
N 2270 130 2270 440 {lab=vss}
N 2270 100 2300 100 {lab=vss}
N 2300 100 2300 160 {lab=vss}
N 2300 160 2270 160 {lab=vss}
T {GAIN STEP} -680 560 0 0 0.5 0.5 {}
T {gain_lo high: bleed off, MA2 on} -680 600 0 0 0.3 0.3 {}
T {static inverter,
minimum size} -640 820 0 0 0.2 0.2 {}
T {blf's DC end: vbl, or vdd with gain_lo high.
vbl sits at 0.2 to 0.6 V, and at vdd in
power-down, so both halves of the gate.
MSL2 L 2 lets the bleed fade over about
150 ns while MA2 comes on; a fast cut
left core_out low for 500 ns at ss_cold} -360 950 0 0 0.2 0.2 {}
T {5 pF and 14 k as MA's: 70 ns, the same
gate noise share. CC2 is the metal 4 to 5
MiM over CC, bottom plate on rf_in as
CC's top, so it takes no new area} 280 960 0 0 0.2 0.2 {}
T {W 30 L 0.25 nf 6: takes the bleed's 0.7 mA
at MA's VGS, so core_out holds its level, with
MA's 5 um fingers in MA's p-well, drains inside.
L 0.25 for less idle gate-to-well C than at L 0.4;
at L 0.2 flicker adds 1 dB of NF at ff_cold} 480 700 0 0 0.2 0.2 {}
T {RA2's DC end: vga (1.2 to 1.5 V), or vss,
so MA2's gate rests at vss with gain_lo
low. The nMOS half passes vga's clamp to
vss in power-down. MSA1 W 4: a minimum
pMOS near vga took 700 ns at ss_cold} -120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 650 0 0 {name=MPI
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -540 750 0 0 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MSL1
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
C {sky130_fd_pr/pfet_01v8.sym} -120 700 0 0 {name=MSL2
L=2
W=0.42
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
C {sky130_fd_pr/cap_mim_m3_2.sym} 150 700 2 0 {name=CC2 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MA2
L=0.25
W=30
nf=6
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
C {sky130_fd_pr/res_high_po.sym} 250 840 0 0 {name=RA2
W=0.35
L=13.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 60 880 0 0 {name=MSA1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 60 960 0 0 {name=MSA2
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 860 0 0 {name=MSL3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MSA3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -280 920 0 0 {name=l32 sig_type=std_logic lab=vbl}
C {devices/lab_wire.sym} -250 860 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -350 860 0 0 {name=l34 sig_type=std_logic lab=gain_high}
C {devices/lab_wire.sym} 220 1100 0 0 {name=l35 sig_type=std_logic lab=vga}
C {devices/lab_wire.sym} 250 1040 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 150 1040 0 0 {name=l37 sig_type=std_logic lab=gain_lo}
C {devices/lab_wire.sym} -520 590 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -520 820 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -440 700 0 0 {name=l14 sig_type=std_logic lab=gain_high}
C {devices/lab_wire.sym} -280 630 0 0 {name=l15 sig_type=std_logic lab=vbl}
C {devices/lab_wire.sym} -250 700 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -350 700 0 0 {name=l17 sig_type=std_logic lab=gain_lo}
C {devices/lab_wire.sym} -200 700 0 0 {name=l18 sig_type=std_logic lab=gain_high}
C {devices/lab_wire.sym} -100 620 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -190 760 0 0 {name=l20 sig_type=std_logic lab=bleed_bias}
C {devices/lab_wire.sym} -470 -650 0 0 {name=l21 sig_type=std_logic lab=bleed_bias}
C {devices/lab_wire.sym} 150 630 0 0 {name=l22 sig_type=std_logic lab=rf_in}
C {devices/lab_wire.sym} 300 780 0 0 {name=l23 sig_type=std_logic lab=ga2}
C {devices/lab_wire.sym} 420 630 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 420 860 0 0 {name=l25 sig_type=std_logic lab=core_out}
C {devices/lab_wire.sym} 200 840 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 170 920 0 0 {name=l27 sig_type=std_logic lab=ga2_bias}
C {devices/lab_wire.sym} 80 820 0 0 {name=l28 sig_type=std_logic lab=vga}
C {devices/lab_wire.sym} 110 880 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 80 1020 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 920 0 0 {name=l31 sig_type=std_logic lab=gain_high}
N -700 700 -560 700 {lab=gain_lo}
N -560 650 -560 750 {lab=gain_lo}
N -520 680 -520 720 {lab=gain_high}
N -520 700 -440 700 {lab=gain_high}
N -520 620 -520 590 {lab=vdd}
N -520 650 -490 650 {lab=vdd}
N -490 650 -490 600 {lab=vdd}
N -490 600 -520 600 {lab=vdd}
N -520 780 -520 820 {lab=vss}
N -520 750 -490 750 {lab=vss}
N -490 750 -490 800 {lab=vss}
N -490 800 -520 800 {lab=vss}
N -280 670 -280 630 {lab=vbl}
N -280 700 -250 700 {lab=vdd}
N -320 700 -350 700 {lab=gain_lo}
N -280 730 -280 760 {lab=bleed_bias}
N -280 760 -100 760 {lab=bleed_bias}
N -100 730 -100 760 {lab=bleed_bias}
N -140 700 -200 700 {lab=gain_high}
N -100 670 -100 620 {lab=vdd}
N -100 700 -70 700 {lab=vdd}
N -70 700 -70 640 {lab=vdd}
N -70 640 -100 640 {lab=vdd}
N 150 670 150 630 {lab=rf_in}
N 150 730 150 780 {lab=ga2}
N 150 780 380 780 {lab=ga2}
N 420 750 420 630 {lab=vdd}
N 420 810 420 860 {lab=core_out}
N 420 780 450 780 {lab=core_out}
N 450 780 450 830 {lab=core_out}
N 450 830 420 830 {lab=core_out}
N 250 810 250 780 {lab=ga2}
N 250 870 250 920 {lab=ga2_bias}
N 80 920 220 920 {lab=ga2_bias}
N 220 920 250 920 {lab=ga2_bias}
N 230 840 200 840 {lab=vss}
N 80 910 80 930 {lab=ga2_bias}
N 80 850 80 820 {lab=vga}
N 80 880 110 880 {lab=vdd}
N 80 990 80 1020 {lab=vss}
N 80 960 110 960 {lab=vss}
N 110 960 110 1000 {lab=vss}
N 110 1000 80 1000 {lab=vss}
N 40 880 40 960 {lab=gain_high}
N 40 920 0 920 {lab=gain_high}
N -280 760 -280 830 {lab=bleed_bias}
N -280 890 -280 920 {lab=vbl}
N -280 860 -250 860 {lab=vss}
N -320 860 -350 860 {lab=gain_high}
N 220 1010 220 920 {lab=ga2_bias}
N 220 1070 220 1100 {lab=vga}
N 220 1040 250 1040 {lab=vss}
N 180 1040 150 1040 {lab=gain_lo}
