.subckt unit_n D VBN VSS
XM1 D VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=12 W=1 nf=1 m=1
M2 D VBN VSS nfet L=12 W=1
.ends
