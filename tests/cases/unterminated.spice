.subckt unit_p D VBP VDD
XM1 D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=9 W=3 nf=1 m=1
