.subckt unit_n D VBN VSS
XM1 D VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=12 W=1 nf=1 m=1
.subckt unit_p D VBP VDD
XM1 D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=9 W=3 nf=1 m=1
.ends
