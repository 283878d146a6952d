v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_core.py. Edit the script, not this file.} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=rf_in}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=rf_out}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vmaster}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vgb}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=vga}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=sense_p}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=sense_n}
T {gb: gm+gmb near 20 mS at 1 mA, 5 um fingers, L 0.25 for gds and 1/f} -40 45 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=rf_out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Rg 5 k: Rg*Cdec 50 ns, noise share 0.006} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=RG
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {Cdec 10 pF, over 20x MB input C} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CDEC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {ga near 5 mS, L 0.5: 1/f against output C, own p-well} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MA
L=0.5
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
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=rf_out}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l13 sig_type=std_logic lab=rf_out}
T {Cc 5 pF, bottom plate on MA gate} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l14 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l15 sig_type=std_logic lab=ga}
T {RA 14 k: RA*Cc 70 ns} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RA
W=0.35
L=13.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RS1
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} 380 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 220 0 0 {name=RS2
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l22 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 420 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} 800 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=RS3
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 190 0 0 {name=l25 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 840 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} 1220 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=RS4
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l28 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} 1640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=RS5
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 190 0 0 {name=l31 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {sink unit 1.5 k, six in parallel: 250 ohm} 2060 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=RS6
W=2
L=8.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l34 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNM1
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l37 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 20 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 380 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MNM2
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
C {devices/lab_pin.sym} 440 410 0 1 {name=l41 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 400 440 0 0 {name=l42 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 440 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 800 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MNM3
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
C {devices/lab_pin.sym} 860 410 0 1 {name=l45 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 820 440 0 0 {name=l46 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 860 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNM4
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
C {devices/lab_pin.sym} 1280 410 0 1 {name=l49 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l50 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pMOS diode, L 1 for mirror accuracy} 1640 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MPM0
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
C {devices/lab_pin.sym} 1700 470 0 1 {name=l53 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l54 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches MPM0: Idac into M1} 2060 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPM1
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l57 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l58 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matches MPM0: I1 up on sense_p} -40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPM2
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {matches MPM0: I1 into MN1D} 380 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=MPM3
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
C {devices/lab_pin.sym} 440 690 0 1 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 660 0 0 {name=l66 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 440 630 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {unit of MB: MB/24 at MB density} 800 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M1
L=0.25
W=10
nf=2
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
C {devices/lab_pin.sym} 860 630 0 1 {name=l69 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 660 0 0 {name=l70 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 690 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 1 {name=l72 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M2A
L=0.25
W=10
nf=2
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
C {devices/lab_pin.sym} 1280 630 0 1 {name=l73 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l74 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l75 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l76 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 1640 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=M2B
L=0.25
W=10
nf=2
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
C {devices/lab_pin.sym} 1700 630 0 1 {name=l77 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l78 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l79 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 2060 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=M2C
L=0.25
W=10
nf=2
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
C {devices/lab_pin.sym} 2120 630 0 1 {name=l81 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l82 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l83 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {K=4 unit of M1} -40 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M2D
L=0.25
W=10
nf=2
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l85 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 880 0 0 {name=l86 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 910 0 1 {name=l87 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 880 0 1 {name=l88 sig_type=std_logic lab=vss}
T {R_ref 1.1 k: balance near 43 ohm at tt, for gain at ss_cold} 380 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=RREF
W=2
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l89 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 910 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 880 0 0 {name=l91 sig_type=std_logic lab=vss}
T {pMOS diode for I2, L 1} 800 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MPC0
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
C {devices/lab_pin.sym} 860 910 0 1 {name=l92 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 820 880 0 0 {name=l93 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 860 850 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {matches MPC0: I2 up on sense_n} 1220 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 1280 910 0 1 {name=l96 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l97 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {matches MPC0: I2 into MN2D} 1640 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 1700 910 0 1 {name=l100 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l101 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {L 1 for ro} 2060 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MN1D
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
C {devices/lab_pin.sym} 2120 850 0 1 {name=l104 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l105 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l107 sig_type=std_logic lab=vss}
T {matches MN1D: I1 down on sense_n} -40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN1O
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l108 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l109 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l111 sig_type=std_logic lab=vss}
T {L 1 for ro} 380 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MN2D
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
C {devices/lab_pin.sym} 440 1070 0 1 {name=l112 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l113 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l115 sig_type=std_logic lab=vss}
T {matches MN2D: I2 down on sense_p} 800 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MN2O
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
C {devices/lab_pin.sym} 860 1070 0 1 {name=l116 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l117 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l119 sig_type=std_logic lab=vss}
T {load 100 k: step over 100 mV} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1100 0 0 {name=RLP
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l120 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l121 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {load 100 k, matches RLP} 1640 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1100 0 0 {name=RLN
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l123 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1680 1130 0 0 {name=l124 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l125 sig_type=std_logic lab=vss}
T {15 k: sense CM about 0.5 V under vdd, off in power-down} 2060 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1100 0 0 {name=RCM
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {master unit: Idac/4 through RCM} -40 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l129 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l130 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {master unit: Idac/4 through RCM} 380 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 440 1290 0 1 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l134 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
