v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_core.py. Edit the script, not this file.} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vgb}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vga}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vbl}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=sar}
T {master unit, 16 for 4 Idac} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNB3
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
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNB4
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
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNB5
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
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNB6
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNB7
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 380 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNB8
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
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 800 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNB9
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
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 1220 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNB10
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
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 1640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNB11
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
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 2060 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNB12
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
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNB13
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 380 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MNB14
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
C {devices/lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 800 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MNB15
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
C {devices/lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 470 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=vss}
T {master unit, 16 for 4 Idac} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNB16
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
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 320: weak inversion at 4 Idac, low Vdsat for vga} 1640 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MPB0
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
C {devices/lab_pin.sym} 1700 470 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {matches MPB0: 4 Idac into MB replica, charges Cdec} 2060 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l69 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {matches MPB0: saturated under vdd, charges Cc} -40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {MB/6 at 4 Idac, one finger of MB} 380 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MBR1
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
C {devices/lab_pin.sym} 440 630 0 1 {name=l77 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 400 660 0 0 {name=l78 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 440 690 0 1 {name=l79 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 440 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 800 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MBR2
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
C {devices/lab_pin.sym} 860 630 0 1 {name=l81 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 860 690 0 1 {name=l83 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MBR3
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
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l86 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 1640 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MBR4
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
C {devices/lab_pin.sym} 1700 630 0 1 {name=l89 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l90 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l91 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 2060 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MBR5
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
C {devices/lab_pin.sym} 2120 630 0 1 {name=l93 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l94 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l95 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l96 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} -40 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MBR6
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 380 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MBR7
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
C {devices/lab_pin.sym} 440 850 0 1 {name=l101 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 440 910 0 1 {name=l103 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 440 880 0 1 {name=l104 sig_type=std_logic lab=vss}
T {MB/6 at 4 Idac, one finger of MB} 800 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MBR8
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
C {devices/lab_pin.sym} 860 850 0 1 {name=l105 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 820 880 0 0 {name=l106 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 860 910 0 1 {name=l107 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 860 880 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sink unit: 6x RS} 1220 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=RBR1
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l109 sig_type=std_logic lab=sbr}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l111 sig_type=std_logic lab=vss}
T {MA x 2/5 at 4 Idac: MA density at 10 Idac, one finger of MA, own p-well} 1640 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MAR1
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
C {devices/lab_pin.sym} 1700 850 0 1 {name=l112 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l113 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l114 sig_type=std_logic lab=sar}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l115 sig_type=std_logic lab=sar}
T {MA x 2/5 at 4 Idac: MA density at 10 Idac, one finger of MA, own p-well} 2060 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MAR2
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
C {devices/lab_pin.sym} 2120 850 0 1 {name=l116 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l117 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l118 sig_type=std_logic lab=sar}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l119 sig_type=std_logic lab=sar}
T {sink unit} -40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RAR1
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l120 sig_type=std_logic lab=sar}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l121 sig_type=std_logic lab=sar1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {sink unit} 380 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1100 0 0 {name=RAR2
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l123 sig_type=std_logic lab=sar1}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l125 sig_type=std_logic lab=vss}
T {sink unit} 800 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1100 0 0 {name=RAR3
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l126 sig_type=std_logic lab=sar1}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {sink unit} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1100 0 0 {name=RAR4
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l129 sig_type=std_logic lab=sar1}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l131 sig_type=std_logic lab=vss}
T {vgb less a weak-inversion VGS: keeps MB 80 mV in saturation at low current} 1640 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MF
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
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l133 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l134 sig_type=std_logic lab=sar}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l135 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 2060 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MNL1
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
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l136 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l139 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} -40 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNL2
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l140 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l141 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l143 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 380 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MNL3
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
C {devices/lab_pin.sym} 440 1290 0 1 {name=l144 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l145 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l147 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 800 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MNL4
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
C {devices/lab_pin.sym} 860 1290 0 1 {name=l148 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l151 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 1220 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MNL5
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
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l152 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l155 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 1640 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MNL6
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
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l156 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l157 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l159 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} 2060 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=MNL7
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
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l160 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l161 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l163 sig_type=std_logic lab=vss}
T {master unit, 8 for 2 Idac} -40 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNL8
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
C {devices/lab_pin.sym} 20 1510 0 1 {name=l164 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l167 sig_type=std_logic lab=vss}
T {one finger of a bleed unit, as a diode} 380 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=MPLR1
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
C {devices/lab_pin.sym} 440 1570 0 1 {name=l168 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l169 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l170 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {one finger of a bleed unit, as a diode} 800 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=MPLR2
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
C {devices/lab_pin.sym} 860 1570 0 1 {name=l172 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l173 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l174 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {one finger of a bleed unit, as a diode} 1220 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MPLR3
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
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l176 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l177 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l178 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {bleed degeneration unit} 1640 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1540 0 0 {name=RL0
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1510 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1570 0 0 {name=l181 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l182 sig_type=std_logic lab=vss}
