* kit's simulation format, the device line split over continuation lines
.subckt steer_n OUT DUMP SW_OUT SW_DUMP TAIL VSS
XM1 OUT SW_OUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
* a comment between continuation lines
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
XM2 DUMP SW_DUMP TAIL VSS
+ sky130_fd_pr__nfet_01v8_lvt L = 0.35 W = 2 nf=1 m=1
.ends
