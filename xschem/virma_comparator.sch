v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail unit, vbc size} 60 440 0 0 0.2 0.2 {}
T {tail unit, two units give 20 uA for speed} 60 840 0 0 0.2 0.2 {}
T {input pair, wide for low VGS at 1.0 V common mode} 460 240 0 0 0.2 0.2 {}
T {input pair, matched to M1} 860 240 0 0 0.2 0.2 {}
T {diode load, lvt keeps the pair in saturation at ss_cold, L=1 for matching} 460 -160 0 0 0.2 0.2 {}
T {diode load, matched to M3} 860 -160 0 0 0.2 0.2 {}
T {cross load, W 20 % over the diode sets the hysteresis} 1260 -160 0 0 0.2 0.2 {}
T {cross load, matched to M5} 1660 -160 0 0 0.2 0.2 {}
T {pull-up, half the M3 current} 2060 -160 0 0 0.2 0.2 {}
T {half the M4 current, matched to M7} 2460 -160 0 0 0.2 0.2 {}
T {mirror diode, vbc unit size} 2460 240 0 0 0.2 0.2 {}
T {pull-down unit, two units so an unbiased output rests low} 2060 240 0 0 0.2 0.2 {}
T {pull-down unit, matched to M10} 2060 640 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vbc}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M12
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l101 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M1
L=0.5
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2
L=0.5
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l15 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l19 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M5
L=1
W=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l23 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M6
L=1
W=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l26 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l27 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=M7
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l30 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=M8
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l34 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M9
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
C {devices/lab_pin.sym} 2420 170 0 0 {name=l37 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M10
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
C {devices/lab_pin.sym} 2020 170 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M11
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
C {devices/lab_pin.sym} 2020 570 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l48 sig_type=std_logic lab=vss}
