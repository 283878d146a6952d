v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PD INVERTER} -40 -400 0 0 0.3 0.3 {}
T {IREF SWITCH} 280 -400 0 0 0.3 0.3 {}
T {CLAMPS TO VSS} 580 -400 0 0 0.3 0.3 {}
T {CLAMPS TO VDD} 1680 -400 0 0 0.3 0.3 {}
T {minimum length} 60 -175 0 0 0.2 0.2 {}
T {minimum length} 60 125 0 0 0.2 0.2 {}
T {pMOS half, helps
only at ff, narrow
for leakage} 400 -150 0 0 0.2 0.2 {}
T {carries iref near
0.7 V, L 0.3 cuts
off-state leakage} 400 70 0 0 0.2 0.2 {}
T {sinks the open
switch's leakage,
so the copy into
vbp stays off} 660 180 0 0 0.2 0.2 {}
T {holds the
master gate} 820 180 0 0 0.2 0.2 {}
T {holds the
filter output} 980 180 0 0 0.2 0.2 {}
T {holds the
comparator
bias} 1140 180 0 0 0.2 0.2 {}
T {W 2 discharges
Cdec through Rg} 1300 180 0 0 0.2 0.2 {}
T {holds MA's
gate bias} 1460 180 0 0 0.2 0.2 {}
T {minimum width,
under 1 fF on
rf_out when off} 1620 180 0 0 0.2 0.2 {}
T {holds vbp at vdd,
L 0.5 keeps its off
leakage out of the
mirror} 1520 -240 0 0 0.2 0.2 {}
T {holds the bleed gate
at vdd, so the bleed
is off and rf_out can
go to vss} 1920 -240 0 0 0.2 0.2 {}
N -240 -300 1920 -300 {}
N -240 300 1720 300 {}
N 20 -180 20 -300 {}
N 20 -150 40 -150 {}
N 40 -150 40 -300 {}
N 20 -120 20 0 {}
N 20 0 20 120 {}
N 20 180 20 300 {}
N 20 150 40 150 {}
N 40 150 40 300 {}
N -240 0 -60 0 {}
N -60 0 -60 -150 {}
N -60 -150 -20 -150 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N -60 -150 -60 -240 {}
N -60 -240 240 -240 {}
N 240 -240 240 -100 {}
N 240 -100 280 -100 {}
N -60 150 -60 260 {}
N -60 260 1540 260 {}
N 20 0 200 0 {}
N 200 0 200 100 {}
N 200 100 280 100 {}
N 200 0 200 -270 {}
N 200 -270 1840 -270 {}
N -240 -210 320 -210 {}
N 320 -210 320 -130 {}
N 320 -210 380 -210 {}
N 380 -210 380 180 {}
N 380 180 320 180 {}
N 320 180 320 130 {}
N 320 -100 340 -100 {}
N 340 -100 340 -300 {}
N 320 100 340 100 {}
N 340 100 340 300 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 420 0 {}
N 420 0 420 -60 {}
N 420 -60 620 -60 {}
N 620 -60 2100 -60 {}
N 620 170 620 -60 {}
N 620 230 620 300 {}
N 620 200 640 200 {}
N 640 200 640 300 {}
N 580 200 580 260 {}
N 780 170 780 -30 {}
N 780 -30 2100 -30 {}
N 780 230 780 300 {}
N 780 200 800 200 {}
N 800 200 800 300 {}
N 740 200 740 260 {}
N 940 170 940 0 {}
N 940 0 2100 0 {}
N 940 230 940 300 {}
N 940 200 960 200 {}
N 960 200 960 300 {}
N 900 200 900 260 {}
N 1100 170 1100 30 {}
N 1100 30 2100 30 {}
N 1100 230 1100 300 {}
N 1100 200 1120 200 {}
N 1120 200 1120 300 {}
N 1060 200 1060 260 {}
N 1260 170 1260 60 {}
N 1260 60 2100 60 {}
N 1260 230 1260 300 {}
N 1260 200 1280 200 {}
N 1280 200 1280 300 {}
N 1220 200 1220 260 {}
N 1420 170 1420 90 {}
N 1420 90 2100 90 {}
N 1420 230 1420 300 {}
N 1420 200 1440 200 {}
N 1440 200 1440 300 {}
N 1380 200 1380 260 {}
N 1580 170 1580 120 {}
N 1580 120 2100 120 {}
N 1580 230 1580 300 {}
N 1580 200 1600 200 {}
N 1600 200 1600 300 {}
N 1540 200 1540 260 {}
N 1720 -180 1720 -300 {}
N 1720 -150 1740 -150 {}
N 1740 -150 1740 -300 {}
N 1680 -270 1680 -150 {}
N 1720 -120 1720 -80 {}
N 1720 -80 2100 -80 {}
N 1880 -180 1880 -300 {}
N 1880 -150 1900 -150 {}
N 1900 -150 1900 -300 {}
N 1840 -270 1840 -150 {}
N 1880 -120 1880 -100 {}
N 1880 -100 2100 -100 {}
C {devices/iopin.sym} -240 -300 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 300 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 0 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -240 -210 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} 2100 -60 0 0 {name=p5 lab=iref_int}
C {devices/iopin.sym} 2100 -30 0 0 {name=p6 lab=vmaster}
C {devices/iopin.sym} 2100 0 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} 2100 -80 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} 2100 30 0 0 {name=p9 lab=vbc}
C {devices/iopin.sym} 2100 60 0 0 {name=p10 lab=vgb}
C {devices/iopin.sym} 2100 90 0 0 {name=p11 lab=vga}
C {devices/iopin.sym} 2100 120 0 0 {name=p12 lab=rf_out}
C {devices/iopin.sym} 2100 -100 0 0 {name=p13 lab=vbl}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIN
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
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MTN
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MTP
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MC_iref_int
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MC_vmaster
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
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MC_vbn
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MC_vbc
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MC_vgb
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MC_vga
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MC_rf_out
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MC_vbp
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1860 -150 0 0 {name=MC_vbl
L=0.5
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
