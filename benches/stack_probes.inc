* SATURATION PROBES
* Copies of the gate bias devices, each on buffered copies of its own nodes, so
* that ngspice gives their vdsat in either view without loading the macro. The
* devices of an extracted leaf are renumbered and cannot be probed by name. A
* copy draws its own mismatch, so in a mismatch run its vdsat is an estimate.
* Each line ends with the leaf and the schematic device that it copies.
ecopy_vgb copy_vgb 0 xmacro.vgb 0 1
ecopy_vga copy_vga 0 xmacro.vga 0 1
ecopy_vbn copy_vbn 0 xmacro.vbn 0 1
ecopy_vbl copy_vbl 0 xmacro.vbl 0 1
ecopy_sar copy_sar 0 xmacro.sar 0 1
ecopy_sbr copy_sbr 0 xmacro.xbias.sbr 0 1
ecopy_pbias copy_pbias 0 xmacro.xbias.pbias 0 1
ecopy_sl0 copy_sl0 0 xmacro.xbias.sl0 0 1
ecopy_vdd copy_vdd 0 vdd 0 1

* MB, MA and bleed replicas, MB's drain floor and the vbn mirrors
xprobe_mbr copy_vgb copy_vgb copy_sbr 0 sky130_fd_pr__nfet_01v8 l=0.25 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMBR1
xprobe_mar copy_vga copy_vga copy_sar copy_sar sky130_fd_pr__nfet_01v8 l=0.4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMAR1
xprobe_mf copy_vdd copy_vgb copy_sar 0 sky130_fd_pr__nfet_01v8 l=0.25 w=600 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38 nrd=0.000483333 nrs=0.000483333 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMF
xprobe_mnb copy_pbias copy_vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMNB1
xprobe_mnl copy_vbl copy_vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMNL1

* pMOS sources of the gate bias and the bleed replica
xprobe_mpb0 copy_pbias copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMPB0
xprobe_mpb1 copy_vgb copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMPB1
xprobe_mpb2 copy_vga copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMPB2
xprobe_mplr copy_vbl copy_vbl copy_sl0 copy_vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ virma_bias XMPLR1
