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
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vmaster}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vgb}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vga}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=sense_p}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=sense_n}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=vbl}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=core_out}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=core_out}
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
T {ga near 4 mS at 10/24 of the stack: VGS for headroom, overdrive for IIP3, Cgs 50 fF} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MA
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
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l13 sig_type=std_logic lab=core_out}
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
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RS1
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=vss}
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} 380 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 220 0 0 {name=RS2
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l22 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 420 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} 800 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=RS3
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 190 0 0 {name=l25 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 840 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} 1220 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=RS4
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l28 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} 1640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=RS5
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 190 0 0 {name=l31 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V} 2060 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=RS6
W=2
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l34 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {res_generic_po 16 ohm: damps rf_out near 10 GHz, 10 ps with the load} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 440 0 0 {name=RO
W=5
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l37 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 0 470 0 0 {name=l38 sig_type=std_logic lab=rf_out}
T {filter 20 k: tau 40 ns with CLF, replica noise down 28 dB at 100 MHz} 380 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 440 0 0 {name=RLF
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 410 0 0 {name=l39 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 470 0 0 {name=l40 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 400 440 0 0 {name=l41 sig_type=std_logic lab=vss}
T {filter 2 pF to vdd, holds VSG} 800 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=CLF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 410 0 0 {name=l42 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 840 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPL1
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
C {devices/lab_pin.sym} 1280 470 0 1 {name=l44 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l45 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l46 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} 1640 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 440 0 0 {name=RL1
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 410 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l49 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 2060 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l51 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l52 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l53 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} -40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RL2
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 690 0 0 {name=l56 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 380 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=MPL3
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
C {devices/lab_pin.sym} 440 690 0 1 {name=l58 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 400 660 0 0 {name=l59 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 440 630 0 1 {name=l60 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 440 660 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} 800 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 660 0 0 {name=RL3
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 630 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 690 0 0 {name=l63 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 820 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MPL4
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
C {devices/lab_pin.sym} 1280 690 0 1 {name=l65 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l66 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l67 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} 1640 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 660 0 0 {name=RL4
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l70 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l71 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 2060 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MPL5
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
C {devices/lab_pin.sym} 2120 690 0 1 {name=l72 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l73 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l74 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} -40 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RL5
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 910 0 0 {name=l77 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -20 880 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 380 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MPL6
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
C {devices/lab_pin.sym} 440 910 0 1 {name=l79 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 400 880 0 0 {name=l80 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 440 850 0 1 {name=l81 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 440 880 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} 800 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 880 0 0 {name=RL6
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 850 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 910 0 0 {name=l84 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 820 880 0 0 {name=l85 sig_type=std_logic lab=vss}
T {bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C} 1220 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MPL7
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
C {devices/lab_pin.sym} 1280 910 0 1 {name=l86 sig_type=std_logic lab=core_out}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l87 sig_type=std_logic lab=blf}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l88 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS} 1640 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 880 0 0 {name=RL7
W=2
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l91 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l92 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 2060 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MNM1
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
C {devices/lab_pin.sym} 2120 850 0 1 {name=l93 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l94 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l96 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} -40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNM2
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l98 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 380 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MNM3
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
C {devices/lab_pin.sym} 440 1070 0 1 {name=l101 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l102 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {master unit, unfiltered vmaster} 800 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MNM4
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
C {devices/lab_pin.sym} 860 1070 0 1 {name=l105 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l106 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {pMOS diode, L 1 for mirror accuracy} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MPM0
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
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l109 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l110 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {matches MPM0: Idac into M1} 1640 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MPM1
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
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l113 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l114 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {matches MPM0: I1 up on sense_p} 2060 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPM2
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
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l117 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l118 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {matches MPM0: I1 into MN1D} -40 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPM3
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
C {devices/lab_pin.sym} 20 1350 0 1 {name=l121 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l122 sig_type=std_logic lab=pmas}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {unit of MB: MB/24 at MB density} 380 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=M1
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
C {devices/lab_pin.sym} 440 1290 0 1 {name=l125 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l126 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l128 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 800 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=M2A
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
C {devices/lab_pin.sym} 860 1290 0 1 {name=l129 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l130 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l131 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 1220 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=M2B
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
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l133 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l134 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l135 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 1640 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=M2C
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
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l137 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l138 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l139 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l140 sig_type=std_logic lab=vss}
T {K=4 unit of M1} 2060 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=M2D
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
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l141 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l142 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l143 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
T {R_ref near 1 k: trim target raised for gain at ss_cold under mismatch} -40 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=RREF
W=2
L=5.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l145 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l147 sig_type=std_logic lab=vss}
T {pMOS diode for I2, L 1} 380 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=MPC0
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
C {devices/lab_pin.sym} 440 1570 0 1 {name=l148 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l149 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {matches MPC0: I2 up on sense_n} 800 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 860 1570 0 1 {name=l152 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l153 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {matches MPC0: I2 into MN2D} 1220 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l156 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l157 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {L 1 for ro} 1640 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MN1D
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
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l160 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l161 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l163 sig_type=std_logic lab=vss}
T {matches MN1D: I1 down on sense_n} 2060 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1540 0 0 {name=MN1O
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
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l164 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2080 1540 0 0 {name=l165 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1540 0 1 {name=l167 sig_type=std_logic lab=vss}
T {L 1 for ro} -40 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MN2D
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
C {devices/lab_pin.sym} 20 1730 0 1 {name=l168 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l169 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l171 sig_type=std_logic lab=vss}
T {matches MN2D: I2 down on sense_p} 380 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MN2O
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
C {devices/lab_pin.sym} 440 1730 0 1 {name=l172 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l173 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l175 sig_type=std_logic lab=vss}
T {load 100 k: step over 100 mV} 800 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1760 0 0 {name=RLP
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l176 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l177 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l178 sig_type=std_logic lab=vss}
T {load 100 k, matches RLP} 1220 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1760 0 0 {name=RLN
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1730 0 0 {name=l179 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1260 1790 0 0 {name=l180 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l181 sig_type=std_logic lab=vss}
T {15 k: sense CM about 0.5 V under vdd, off in power-down} 1640 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1760 0 0 {name=RCM
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1730 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1790 0 0 {name=l183 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l184 sig_type=std_logic lab=vss}
T {master unit: Idac/4 through RCM} 2060 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1760 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 2120 1730 0 1 {name=l185 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2080 1760 0 0 {name=l186 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1760 0 1 {name=l188 sig_type=std_logic lab=vss}
T {master unit: Idac/4 through RCM} -40 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 20 1950 0 1 {name=l189 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l190 sig_type=std_logic lab=vmaster}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l192 sig_type=std_logic lab=vss}
