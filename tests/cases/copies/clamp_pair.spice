** Two clamps as xschem writes them, one with a continuation line of sizes
.subckt clamp_pair vdd vss pd pdb hold_n hold_p
*.PININFO vdd:B vss:B pd:I pdb:I hold_n:B hold_p:B
XMN hold_n pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0 mult=1 m=1
XMP hold_p pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
.ends
