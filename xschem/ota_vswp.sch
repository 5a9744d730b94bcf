v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=INM}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=OUT}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=PC}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=NC}
C {devices/iopin.sym} -200 210 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 240 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mtail
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 40 20 70 {lab=t}
C {devices/lab_pin.sym} 20 40 0 0 {name=l_t_20_70 lab=t}
N -50 100 -20 100 {lab=NB}
C {devices/lab_pin.sym} -50 100 0 0 {name=l_nb_-20_100 lab=NB}
N 20 130 20 160 {lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_vss_20_130 lab=VSS}
N 20 100 50 100 {lab=VSS}
C {devices/lab_pin.sym} 50 100 0 1 {name=l_vss_20_100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Minput_plus
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 40 220 70 {lab=f1}
C {devices/lab_pin.sym} 220 40 0 0 {name=l_f1_220_70 lab=f1}
N 150 100 180 100 {lab=INP}
C {devices/lab_pin.sym} 150 100 0 0 {name=l_inp_180_100 lab=INP}
N 220 130 220 160 {lab=t}
C {devices/lab_pin.sym} 220 160 0 0 {name=l_t_220_130 lab=t}
N 220 100 250 100 {lab=VSS}
C {devices/lab_pin.sym} 250 100 0 1 {name=l_vss_220_100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Minput_minus
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 40 420 70 {lab=f2}
C {devices/lab_pin.sym} 420 40 0 0 {name=l_f2_420_70 lab=f2}
N 350 100 380 100 {lab=INM}
C {devices/lab_pin.sym} 350 100 0 0 {name=l_inm_380_100 lab=INM}
N 420 130 420 160 {lab=t}
C {devices/lab_pin.sym} 420 160 0 0 {name=l_t_420_130 lab=t}
N 420 100 450 100 {lab=VSS}
C {devices/lab_pin.sym} 450 100 0 1 {name=l_vss_420_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=Msource_left
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 130 620 160 {lab=f1}
C {devices/lab_pin.sym} 620 160 0 0 {name=l_f1_620_130 lab=f1}
N 550 100 580 100 {lab=PB}
C {devices/lab_pin.sym} 550 100 0 0 {name=l_pb_580_100 lab=PB}
N 620 40 620 70 {lab=VDD}
C {devices/lab_pin.sym} 620 40 0 0 {name=l_vdd_620_70 lab=VDD}
N 620 100 650 100 {lab=VDD}
C {devices/lab_pin.sym} 650 100 0 1 {name=l_vdd_620_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=Msource_right
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 130 820 160 {lab=f2}
C {devices/lab_pin.sym} 820 160 0 0 {name=l_f2_820_130 lab=f2}
N 750 100 780 100 {lab=PB}
C {devices/lab_pin.sym} 750 100 0 0 {name=l_pb_780_100 lab=PB}
N 820 40 820 70 {lab=VDD}
C {devices/lab_pin.sym} 820 40 0 0 {name=l_vdd_820_70 lab=VDD}
N 820 100 850 100 {lab=VDD}
C {devices/lab_pin.sym} 850 100 0 1 {name=l_vdd_820_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Mcascode_left
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1020 130 1020 160 {lab=o1}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_o1_1020_130 lab=o1}
N 950 100 980 100 {lab=PC}
C {devices/lab_pin.sym} 950 100 0 0 {name=l_pc_980_100 lab=PC}
N 1020 40 1020 70 {lab=f1}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l_f1_1020_70 lab=f1}
N 1020 100 1050 100 {lab=VDD}
C {devices/lab_pin.sym} 1050 100 0 1 {name=l_vdd_1020_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=Mcascode_right
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 130 1220 160 {lab=OUT}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l_out_1220_130 lab=OUT}
N 1150 100 1180 100 {lab=PC}
C {devices/lab_pin.sym} 1150 100 0 0 {name=l_pc_1180_100 lab=PC}
N 1220 40 1220 70 {lab=f2}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l_f2_1220_70 lab=f2}
N 1220 100 1250 100 {lab=VDD}
C {devices/lab_pin.sym} 1250 100 0 1 {name=l_vdd_1220_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=Msink_left
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1420 40 1420 70 {lab=u1}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l_u1_1420_70 lab=u1}
N 1350 100 1380 100 {lab=o1}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l_o1_1380_100 lab=o1}
N 1420 130 1420 160 {lab=VSS}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l_vss_1420_130 lab=VSS}
N 1420 100 1450 100 {lab=VSS}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l_vss_1420_100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Msink_right
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 240 20 270 {lab=u2}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_u2_20_270 lab=u2}
N -50 300 -20 300 {lab=o1}
C {devices/lab_pin.sym} -50 300 0 0 {name=l_o1_-20_300 lab=o1}
N 20 330 20 360 {lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_vss_20_330 lab=VSS}
N 20 300 50 300 {lab=VSS}
C {devices/lab_pin.sym} 50 300 0 1 {name=l_vss_20_300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=Mmirror_left
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 240 220 270 {lab=o1}
C {devices/lab_pin.sym} 220 240 0 0 {name=l_o1_220_270 lab=o1}
N 150 300 180 300 {lab=NC}
C {devices/lab_pin.sym} 150 300 0 0 {name=l_nc_180_300 lab=NC}
N 220 330 220 360 {lab=u1}
C {devices/lab_pin.sym} 220 360 0 0 {name=l_u1_220_330 lab=u1}
N 220 300 250 300 {lab=VSS}
C {devices/lab_pin.sym} 250 300 0 1 {name=l_vss_220_300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mmirror_right
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 240 420 270 {lab=OUT}
C {devices/lab_pin.sym} 420 240 0 0 {name=l_out_420_270 lab=OUT}
N 350 300 380 300 {lab=NC}
C {devices/lab_pin.sym} 350 300 0 0 {name=l_nc_380_300 lab=NC}
N 420 330 420 360 {lab=u2}
C {devices/lab_pin.sym} 420 360 0 0 {name=l_u2_420_330 lab=u2}
N 420 300 450 300 {lab=VSS}
C {devices/lab_pin.sym} 450 300 0 1 {name=l_vss_420_300 lab=VSS}
