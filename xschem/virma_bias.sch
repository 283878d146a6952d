v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BLEED REPLICA} -40 -560 0 0 0.3 0.3 {}
T {MASTER} 280 -560 0 0 0.3 0.3 {}
T {MB GATE} 580 -560 0 0 0.3 0.3 {}
T {MA GATE} 1080 -560 0 0 0.3 0.3 {}
T {one bleed degeneration unit} -250 -370 0 0 0.2 0.2 {}
T {one finger of a bleed unit each,
as a diode} -250 -200 0 0 0.2 0.2 {}
T {master units, 8 give 2 Idac} 60 240 0 0 0.2 0.2 {}
T {W 320 holds it in weak inversion
at 4 Idac, so its low Vdsat
leaves room for vga} 360 -380 0 0 0.2 0.2 {}
T {master units, 16 give 4 Idac,
so Cdec and Cc charge within
the search's bias wait} 360 240 0 0 0.2 0.2 {}
T {same as MPB0, 4 Idac into
the MB replica charges Cdec} 660 -380 0 0 0.2 0.2 {}
T {one MB finger each, 8 give MB/6
at 4 Idac} 660 -20 0 0 0.2 0.2 {}
T {Replicas are single fingers, as the
drawn devices extract. The kit gives a
one-finger device 6.5 % less current
than one finger of a wide device.} 560 470 0 0 0.2 0.2 {}
T {one sink unit, 6 x RS} 660 170 0 0 0.2 0.2 {}
T {holds sar a weak-inversion VGS
under vgb at least, which keeps MB
80 mV in saturation at low current} 860 40 0 0 0.2 0.2 {}
T {same as MPB0, saturated under
vdd, charges Cc} 1160 -380 0 0 0.2 0.2 {}
T {one MA finger each, 2/5 of MA
at 4 Idac gives MA's density at
10 Idac, in its own p-well on sar} 1160 -40 0 0 0.2 0.2 {}
T {sink units at 4/3 of RBR1, so sar
sits at 4/3 of sbr or on the MF
floor, whichever is higher} 1160 170 0 0 0.2 0.2 {}
N -240 -440 1200 -440 {}
N -240 440 1200 440 {}
N 20 -350 20 -440 {}
N 0 -320 -60 -320 {}
N -60 -320 -60 440 {}
N 20 -290 20 -230 {}
N 20 -230 20 -170 {}
N 20 -140 40 -140 {}
N 40 -140 40 -440 {}
N 20 -110 20 -60 {}
N -20 -140 -40 -140 {}
N -40 -140 -40 -60 {}
N -40 -60 20 -60 {}
N 20 -60 20 170 {}
N 20 -60 80 -60 {}
N 80 -60 80 -480 {}
N 80 -480 1960 -480 {}
N 20 230 20 440 {}
N 20 200 40 200 {}
N 40 200 40 440 {}
N -240 360 -100 360 {}
N -100 360 -100 200 {}
N -100 200 -20 200 {}
N -100 360 260 360 {}
N 260 360 260 200 {}
N 260 200 280 200 {}
N 320 -350 320 -440 {}
N 320 -320 340 -320 {}
N 340 -320 340 -440 {}
N 320 -290 320 -240 {}
N 280 -320 260 -320 {}
N 260 -320 260 -240 {}
N 260 -240 320 -240 {}
N 320 -240 320 170 {}
N 320 -240 580 -240 {}
N 320 230 320 440 {}
N 320 200 340 200 {}
N 340 200 340 440 {}
N 620 -350 620 -440 {}
N 620 -320 640 -320 {}
N 640 -320 640 -440 {}
N 580 -240 580 -320 {}
N 580 -240 1080 -240 {}
N 620 -290 620 -60 {}
N 620 -60 620 -30 {}
N 580 0 560 0 {}
N 560 0 560 -60 {}
N 560 -60 620 -60 {}
N 620 0 640 0 {}
N 640 0 640 440 {}
N 620 30 620 80 {}
N 620 80 620 130 {}
N 620 190 620 440 {}
N 600 160 580 160 {}
N 580 160 580 440 {}
N 620 -60 760 -60 {}
N 760 -60 760 100 {}
N 760 100 780 100 {}
N 760 -60 760 -200 {}
N 760 -200 1960 -200 {}
N 820 70 820 -440 {}
N 820 100 840 100 {}
N 840 100 840 440 {}
N 820 130 1120 130 {}
N 1120 -350 1120 -440 {}
N 1120 -320 1140 -320 {}
N 1140 -320 1140 -440 {}
N 1080 -240 1080 -320 {}
N 1120 -290 1120 -100 {}
N 1120 -100 1120 -30 {}
N 1080 0 1060 0 {}
N 1060 0 1060 -100 {}
N 1060 -100 1120 -100 {}
N 1120 -100 1960 -100 {}
N 1120 0 1140 0 {}
N 1140 0 1140 60 {}
N 1140 60 1120 60 {}
N 1120 30 1120 60 {}
N 1120 60 1120 130 {}
N 1120 130 1960 130 {}
N 1100 160 1080 160 {}
N 1080 160 1080 440 {}
N 1120 190 1120 230 {}
N 1120 230 1120 270 {}
N 1120 330 1120 440 {}
N 1100 300 1080 300 {}
C {devices/iopin.sym} -240 -440 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 440 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 360 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 1960 -200 0 0 {name=p4 lab=vgb}
C {devices/opin.sym} 1960 -100 0 0 {name=p5 lab=vga}
C {devices/opin.sym} 1960 -480 0 0 {name=p6 lab=vbl}
C {devices/iopin.sym} 1960 130 0 0 {name=p7 lab=sar}
C {devices/lab_wire.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=sl0}
C {devices/lab_wire.sym} 320 -240 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 620 80 0 0 {name=l3 sig_type=std_logic lab=sbr}
C {devices/lab_wire.sym} 1120 230 0 0 {name=l4 sig_type=std_logic lab=sar1}
C {sky130_fd_pr/res_high_po.sym} 20 -320 0 0 {name=RL0
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPLR[3..1]
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNL[8..1]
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MPB0
L=0.5
W=320
nf=64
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
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNB[16..1]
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MPB1
L=0.5
W=320
nf=64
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBR[8..1]
L=0.25
W=5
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
C {sky130_fd_pr/res_high_po.sym} 620 160 0 0 {name=RBR1
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MF
L=0.25
W=600
nf=120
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -320 0 0 {name=MPB2
L=0.5
W=320
nf=64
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MAR[2..1]
L=0.4
W=5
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
C {sky130_fd_pr/res_high_po.sym} 1120 160 0 0 {name=RAR1
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 300 0 0 {name=RAR[4..2]
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
