* CLAMP COPIES
ecopy_pd copy_pd 0 pd 0 1
xcopy_n copy_n copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 $ clamp_pair XMN
xcopy_p copy_p copy_pdb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ clamp_pair XMP
