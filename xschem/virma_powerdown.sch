v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_dac_powerdown.py. Edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=iref_int}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vmaster}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vbc}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vgb}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vga}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=rf_out}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=vbl}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {pd inverter, minimum length} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MIN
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
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pd inverter, minimum length} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MTN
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
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=iref_int}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {iref switch, carries iref near 0.7 V, L=0.3 cuts off-state leakage} 680 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MTP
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
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=iref_int}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pMOS half, helps only at ff, kept narrow for leakage} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MC_iref_int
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
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=iref_int}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {sinks the open switch leakage so the copy into vbp stays off} 1320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MC_vmaster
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {master gate clamp, holds only} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MC_vbn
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
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {filter output clamp} 1960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MC_vbc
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
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {comparator bias clamp} 2280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC_vgb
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W=2 to discharge Cdec through Rg} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MC_vga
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
C {devices/lab_pin.sym} 340 170 0 0 {name=l37 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 340 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {MA gate bias clamp} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MC_rf_out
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
C {devices/lab_pin.sym} 660 170 0 0 {name=l41 sig_type=std_logic lab=rf_out}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 660 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {minimum width, off-state C on rf_out under 1 fF} 680 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MC_vbp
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
C {devices/lab_pin.sym} 980 230 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 980 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {holds vbp at vdd, L=0.5 to keep its off leakage out of the mirror} 1000 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MC_vbl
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
C {devices/lab_pin.sym} 1300 230 0 0 {name=l49 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {holds the bleed gate at vdd, so the bleed is off and rf_out can go to vss} 1320 130 0 0 0.2 0.2 {}
