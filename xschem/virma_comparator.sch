v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail units at the vbc unit size,
two for 20 uA and speed} 310 0 0 0 0.2 0.2 {}
T {input pair, W 8 for a low VGS
at the sense common mode} -110 -110 0 0 0.2 0.2 {}
T {matches M1} 480 -130 0 0 0.2 0.2 {}
T {diode load: lvt keeps the pair in
saturation at ss_cold, L 1 to match} -170 -480 0 0 0.2 0.2 {}
T {matches M3} 480 -480 0 0 0.2 0.2 {}
T {cross loads, W 20 % over
the diode set the hysteresis} 170 -600 0 0 0.2 0.2 {}
T {half the M4 current,
matches M7} 580 -480 0 0 0.2 0.2 {}
T {pull-up at half
the M3 current} 880 -480 0 0 0.2 0.2 {}
T {mirror diode at the
vbc unit size} 530 20 0 0 0.2 0.2 {}
T {pull-down units: two, so an
unbiased output rests low} 880 20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 150 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -150 0 1 {name=p3 lab=inp}
C {devices/iopin.sym} -200 -220 0 1 {name=p4 lab=inn}
C {devices/iopin.sym} -200 20 0 1 {name=p5 lab=vbc}
C {devices/iopin.sym} 1000 -200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 250 20 0 0 {name=M0[1:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 50 -150 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 410 -150 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -400 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 1 {name=M4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 1 {name=M5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -400 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -400 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 650 -50 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 850 -50 0 0 {name=M10[1:0]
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
C {devices/lab_wire.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=drain_p}
C {devices/lab_wire.sym} 380 -300 0 0 {name=l2 sig_type=std_logic lab=drain_n}
C {devices/lab_wire.sym} 170 -60 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 740 -140 0 0 {name=l4 sig_type=std_logic lab=mirror}
N -200 -520 950 -520 {lab=vdd}
N -200 150 950 150 {lab=vss}
N 70 -370 70 -300 {lab=drain_p}
N 30 -400 30 -330 {lab=drain_p}
N 30 -330 70 -330 {lab=drain_p}
N 70 -430 70 -520 {lab=vdd}
N 70 -400 100 -400 {lab=vdd}
N 100 -400 100 -450 {lab=vdd}
N 100 -450 70 -450 {lab=vdd}
N 180 -370 180 -300 {lab=drain_p}
N 180 -430 180 -520 {lab=vdd}
N 180 -400 150 -400 {lab=vdd}
N 150 -400 150 -450 {lab=vdd}
N 150 -450 180 -450 {lab=vdd}
N 320 -370 320 -300 {lab=drain_n}
N 320 -430 320 -520 {lab=vdd}
N 320 -400 350 -400 {lab=vdd}
N 350 -400 350 -450 {lab=vdd}
N 350 -450 320 -450 {lab=vdd}
N 430 -370 430 -300 {lab=drain_n}
N 470 -400 470 -330 {lab=drain_n}
N 470 -330 430 -330 {lab=drain_n}
N 430 -430 430 -520 {lab=vdd}
N 430 -400 400 -400 {lab=vdd}
N 400 -400 400 -450 {lab=vdd}
N 400 -450 430 -450 {lab=vdd}
N 70 -300 180 -300 {lab=drain_p}
N 180 -300 220 -300 {lab=drain_p}
N 280 -300 320 -300 {lab=drain_n}
N 320 -300 430 -300 {lab=drain_n}
N 430 -300 600 -300 {lab=drain_n}
N 220 -400 220 -360 {lab=drain_n}
N 220 -360 280 -300 {lab=drain_n}
N 280 -400 280 -360 {lab=drain_p}
N 280 -360 220 -300 {lab=drain_p}
N 70 -180 70 -300 {lab=drain_p}
N 430 -180 430 -300 {lab=drain_n}
N -200 -150 30 -150 {lab=inp}
N -200 -220 370 -220 {lab=inn}
N 370 -220 370 -150 {lab=inn}
N 370 -150 390 -150 {lab=inn}
N 70 -150 110 -150 {lab=vss}
N 110 -150 110 150 {lab=vss}
N 430 -150 470 -150 {lab=vss}
N 470 -150 470 150 {lab=vss}
N 70 -120 70 -60 {lab=tail}
N 430 -120 430 -60 {lab=tail}
N 70 -60 430 -60 {lab=tail}
N 270 -10 270 -60 {lab=tail}
N -200 20 230 20 {lab=vbc}
N 270 50 270 150 {lab=vss}
N 270 20 300 20 {lab=vss}
N 300 20 300 80 {lab=vss}
N 300 80 270 80 {lab=vss}
N 70 -250 800 -250 {lab=drain_p}
N 800 -250 800 -400 {lab=drain_p}
N 800 -400 830 -400 {lab=drain_p}
N 600 -300 600 -400 {lab=drain_n}
N 600 -400 630 -400 {lab=drain_n}
N 670 -430 670 -520 {lab=vdd}
N 670 -400 700 -400 {lab=vdd}
N 700 -400 700 -450 {lab=vdd}
N 700 -450 670 -450 {lab=vdd}
N 870 -430 870 -520 {lab=vdd}
N 870 -400 900 -400 {lab=vdd}
N 900 -400 900 -450 {lab=vdd}
N 900 -450 870 -450 {lab=vdd}
N 670 -370 670 -80 {lab=mirror}
N 630 -50 630 -110 {lab=mirror}
N 630 -110 670 -110 {lab=mirror}
N 670 -140 800 -140 {lab=mirror}
N 800 -140 800 -50 {lab=mirror}
N 800 -50 830 -50 {lab=mirror}
N 870 -370 870 -80 {lab=out}
N 870 -200 1000 -200 {lab=out}
N 670 -20 670 150 {lab=vss}
N 670 -50 700 -50 {lab=vss}
N 700 -50 700 0 {lab=vss}
N 700 0 670 0 {lab=vss}
N 870 -20 870 150 {lab=vss}
N 870 -50 900 -50 {lab=vss}
N 900 -50 900 0 {lab=vss}
N 900 0 870 0 {lab=vss}
