* REFERENCE CURRENT
* Kit pMOS mirror on its own 1.8 V bench supply, so the iref pin sees a real
* compliance and loses it when the power-down switch opens.
vbench bench 0 1.8
ireference reference 0 {iref}
xreference reference reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmirror iref reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
