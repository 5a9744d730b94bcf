v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=B5}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=B6}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=B7}
C {devices/opin.sym} -200 90 0 1 {name=p4 lab=T1}
C {devices/opin.sym} -200 120 0 1 {name=p5 lab=T2}
C {devices/opin.sym} -200 150 0 1 {name=p6 lab=T3}
C {devices/opin.sym} -200 180 0 1 {name=p7 lab=T4}
C {devices/opin.sym} -200 210 0 1 {name=p8 lab=T5}
C {devices/opin.sym} -200 240 0 1 {name=p9 lab=T6}
C {devices/opin.sym} -200 270 0 1 {name=p10 lab=T7}
C {devices/iopin.sym} -200 300 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 330 0 1 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=Many_p7
W=0.42
L=0.5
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
N 20 130 20 160 {lab=any_a}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_any_a_20_130 lab=any_a}
N -50 100 -20 100 {lab=B7}
C {devices/lab_pin.sym} -50 100 0 0 {name=l_b7_-20_100 lab=B7}
N 20 40 20 70 {lab=VDD}
C {devices/lab_pin.sym} 20 40 0 0 {name=l_vdd_20_70 lab=VDD}
N 20 100 50 100 {lab=VDD}
C {devices/lab_pin.sym} 50 100 0 1 {name=l_vdd_20_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=Many_p6
W=0.42
L=0.5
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
N 220 130 220 160 {lab=any_b}
C {devices/lab_pin.sym} 220 160 0 0 {name=l_any_b_220_130 lab=any_b}
N 150 100 180 100 {lab=B6}
C {devices/lab_pin.sym} 150 100 0 0 {name=l_b6_180_100 lab=B6}
N 220 40 220 70 {lab=any_a}
C {devices/lab_pin.sym} 220 40 0 0 {name=l_any_a_220_70 lab=any_a}
N 220 100 250 100 {lab=VDD}
C {devices/lab_pin.sym} 250 100 0 1 {name=l_vdd_220_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=Many_p5
W=0.42
L=0.5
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
N 420 130 420 160 {lab=none}
C {devices/lab_pin.sym} 420 160 0 0 {name=l_none_420_130 lab=none}
N 350 100 380 100 {lab=B5}
C {devices/lab_pin.sym} 350 100 0 0 {name=l_b5_380_100 lab=B5}
N 420 40 420 70 {lab=any_b}
C {devices/lab_pin.sym} 420 40 0 0 {name=l_any_b_420_70 lab=any_b}
N 420 100 450 100 {lab=VDD}
C {devices/lab_pin.sym} 450 100 0 1 {name=l_vdd_420_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=Many_n7
W=0.42
L=0.5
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
N 620 40 620 70 {lab=none}
C {devices/lab_pin.sym} 620 40 0 0 {name=l_none_620_70 lab=none}
N 550 100 580 100 {lab=B7}
C {devices/lab_pin.sym} 550 100 0 0 {name=l_b7_580_100 lab=B7}
N 620 130 620 160 {lab=VSS}
C {devices/lab_pin.sym} 620 160 0 0 {name=l_vss_620_130 lab=VSS}
N 620 100 650 100 {lab=VSS}
C {devices/lab_pin.sym} 650 100 0 1 {name=l_vss_620_100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=Many_n6
W=0.42
L=0.5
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
N 820 40 820 70 {lab=none}
C {devices/lab_pin.sym} 820 40 0 0 {name=l_none_820_70 lab=none}
N 750 100 780 100 {lab=B6}
C {devices/lab_pin.sym} 750 100 0 0 {name=l_b6_780_100 lab=B6}
N 820 130 820 160 {lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l_vss_820_130 lab=VSS}
N 820 100 850 100 {lab=VSS}
C {devices/lab_pin.sym} 850 100 0 1 {name=l_vss_820_100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=Many_n5
W=0.42
L=0.5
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
N 1020 40 1020 70 {lab=none}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l_none_1020_70 lab=none}
N 950 100 980 100 {lab=B5}
C {devices/lab_pin.sym} 950 100 0 0 {name=l_b5_980_100 lab=B5}
N 1020 130 1020 160 {lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_vss_1020_130 lab=VSS}
N 1020 100 1050 100 {lab=VSS}
C {devices/lab_pin.sym} 1050 100 0 1 {name=l_vss_1020_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=Mt1_p
W=1.5
L=0.5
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
N 1220 130 1220 160 {lab=T1}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l_t1_1220_130 lab=T1}
N 1150 100 1180 100 {lab=none}
C {devices/lab_pin.sym} 1150 100 0 0 {name=l_none_1180_100 lab=none}
N 1220 40 1220 70 {lab=VDD}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l_vdd_1220_70 lab=VDD}
N 1220 100 1250 100 {lab=VDD}
C {devices/lab_pin.sym} 1250 100 0 1 {name=l_vdd_1220_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=Mt1_n
W=0.42
L=0.5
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
N 1420 40 1420 70 {lab=T1}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l_t1_1420_70 lab=T1}
N 1350 100 1380 100 {lab=none}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l_none_1380_100 lab=none}
N 1420 130 1420 160 {lab=VSS}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l_vss_1420_130 lab=VSS}
N 1420 100 1450 100 {lab=VSS}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l_vss_1420_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mupper_p7
W=0.42
L=0.5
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
N 20 330 20 360 {lab=upper_a}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_upper_a_20_330 lab=upper_a}
N -50 300 -20 300 {lab=B7}
C {devices/lab_pin.sym} -50 300 0 0 {name=l_b7_-20_300 lab=B7}
N 20 240 20 270 {lab=VDD}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_vdd_20_270 lab=VDD}
N 20 300 50 300 {lab=VDD}
C {devices/lab_pin.sym} 50 300 0 1 {name=l_vdd_20_300 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=Mupper_p6
W=0.42
L=0.5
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
N 220 330 220 360 {lab=below_two}
C {devices/lab_pin.sym} 220 360 0 0 {name=l_below_two_220_330 lab=below_two}
N 150 300 180 300 {lab=B6}
C {devices/lab_pin.sym} 150 300 0 0 {name=l_b6_180_300 lab=B6}
N 220 240 220 270 {lab=upper_a}
C {devices/lab_pin.sym} 220 240 0 0 {name=l_upper_a_220_270 lab=upper_a}
N 220 300 250 300 {lab=VDD}
C {devices/lab_pin.sym} 250 300 0 1 {name=l_vdd_220_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mupper_n7
W=0.42
L=0.5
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
N 420 240 420 270 {lab=below_two}
C {devices/lab_pin.sym} 420 240 0 0 {name=l_below_two_420_270 lab=below_two}
N 350 300 380 300 {lab=B7}
C {devices/lab_pin.sym} 350 300 0 0 {name=l_b7_380_300 lab=B7}
N 420 330 420 360 {lab=VSS}
C {devices/lab_pin.sym} 420 360 0 0 {name=l_vss_420_330 lab=VSS}
N 420 300 450 300 {lab=VSS}
C {devices/lab_pin.sym} 450 300 0 1 {name=l_vss_420_300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=Mupper_n6
W=0.42
L=0.5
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
N 620 240 620 270 {lab=below_two}
C {devices/lab_pin.sym} 620 240 0 0 {name=l_below_two_620_270 lab=below_two}
N 550 300 580 300 {lab=B6}
C {devices/lab_pin.sym} 550 300 0 0 {name=l_b6_580_300 lab=B6}
N 620 330 620 360 {lab=VSS}
C {devices/lab_pin.sym} 620 360 0 0 {name=l_vss_620_330 lab=VSS}
N 620 300 650 300 {lab=VSS}
C {devices/lab_pin.sym} 650 300 0 1 {name=l_vss_620_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=Mt2_p
W=1.5
L=0.5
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
N 820 330 820 360 {lab=T2}
C {devices/lab_pin.sym} 820 360 0 0 {name=l_t2_820_330 lab=T2}
N 750 300 780 300 {lab=below_two}
C {devices/lab_pin.sym} 750 300 0 0 {name=l_below_two_780_300 lab=below_two}
N 820 240 820 270 {lab=VDD}
C {devices/lab_pin.sym} 820 240 0 0 {name=l_vdd_820_270 lab=VDD}
N 820 300 850 300 {lab=VDD}
C {devices/lab_pin.sym} 850 300 0 1 {name=l_vdd_820_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=Mt2_n
W=0.42
L=0.5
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
N 1020 240 1020 270 {lab=T2}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l_t2_1020_270 lab=T2}
N 950 300 980 300 {lab=below_two}
C {devices/lab_pin.sym} 950 300 0 0 {name=l_below_two_980_300 lab=below_two}
N 1020 330 1020 360 {lab=VSS}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_vss_1020_330 lab=VSS}
N 1020 300 1050 300 {lab=VSS}
C {devices/lab_pin.sym} 1050 300 0 1 {name=l_vss_1020_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mthree_p7
W=0.42
L=0.5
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
N 1220 330 1220 360 {lab=three_a}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l_three_a_1220_330 lab=three_a}
N 1150 300 1180 300 {lab=B7}
C {devices/lab_pin.sym} 1150 300 0 0 {name=l_b7_1180_300 lab=B7}
N 1220 240 1220 270 {lab=VDD}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l_vdd_1220_270 lab=VDD}
N 1220 300 1250 300 {lab=VDD}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l_vdd_1220_300 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=Mthree_p6
W=0.42
L=0.5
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
N 1420 330 1420 360 {lab=below_three}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l_below_three_1420_330 lab=below_three}
N 1350 300 1380 300 {lab=B6}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l_b6_1380_300 lab=B6}
N 1420 240 1420 270 {lab=three_a}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l_three_a_1420_270 lab=three_a}
N 1420 300 1450 300 {lab=VDD}
C {devices/lab_pin.sym} 1450 300 0 1 {name=l_vdd_1420_300 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=Mthree_p5
W=0.42
L=0.5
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
N 20 530 20 560 {lab=below_three}
C {devices/lab_pin.sym} 20 560 0 0 {name=l_below_three_20_530 lab=below_three}
N -50 500 -20 500 {lab=B5}
C {devices/lab_pin.sym} -50 500 0 0 {name=l_b5_-20_500 lab=B5}
N 20 440 20 470 {lab=three_a}
C {devices/lab_pin.sym} 20 440 0 0 {name=l_three_a_20_470 lab=three_a}
N 20 500 50 500 {lab=VDD}
C {devices/lab_pin.sym} 50 500 0 1 {name=l_vdd_20_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=Mthree_n7
W=0.42
L=0.5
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
N 220 440 220 470 {lab=below_three}
C {devices/lab_pin.sym} 220 440 0 0 {name=l_below_three_220_470 lab=below_three}
N 150 500 180 500 {lab=B7}
C {devices/lab_pin.sym} 150 500 0 0 {name=l_b7_180_500 lab=B7}
N 220 530 220 560 {lab=VSS}
C {devices/lab_pin.sym} 220 560 0 0 {name=l_vss_220_530 lab=VSS}
N 220 500 250 500 {lab=VSS}
C {devices/lab_pin.sym} 250 500 0 1 {name=l_vss_220_500 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=Mthree_n6
W=0.42
L=0.5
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
N 420 440 420 470 {lab=below_three}
C {devices/lab_pin.sym} 420 440 0 0 {name=l_below_three_420_470 lab=below_three}
N 350 500 380 500 {lab=B6}
C {devices/lab_pin.sym} 350 500 0 0 {name=l_b6_380_500 lab=B6}
N 420 530 420 560 {lab=three_b}
C {devices/lab_pin.sym} 420 560 0 0 {name=l_three_b_420_530 lab=three_b}
N 420 500 450 500 {lab=VSS}
C {devices/lab_pin.sym} 450 500 0 1 {name=l_vss_420_500 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=Mthree_n5
W=0.42
L=0.5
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
N 620 440 620 470 {lab=three_b}
C {devices/lab_pin.sym} 620 440 0 0 {name=l_three_b_620_470 lab=three_b}
N 550 500 580 500 {lab=B5}
C {devices/lab_pin.sym} 550 500 0 0 {name=l_b5_580_500 lab=B5}
N 620 530 620 560 {lab=VSS}
C {devices/lab_pin.sym} 620 560 0 0 {name=l_vss_620_530 lab=VSS}
N 620 500 650 500 {lab=VSS}
C {devices/lab_pin.sym} 650 500 0 1 {name=l_vss_620_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=Mt3_p
W=1.5
L=0.5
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
N 820 530 820 560 {lab=T3}
C {devices/lab_pin.sym} 820 560 0 0 {name=l_t3_820_530 lab=T3}
N 750 500 780 500 {lab=below_three}
C {devices/lab_pin.sym} 750 500 0 0 {name=l_below_three_780_500 lab=below_three}
N 820 440 820 470 {lab=VDD}
C {devices/lab_pin.sym} 820 440 0 0 {name=l_vdd_820_470 lab=VDD}
N 820 500 850 500 {lab=VDD}
C {devices/lab_pin.sym} 850 500 0 1 {name=l_vdd_820_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=Mt3_n
W=0.42
L=0.5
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
N 1020 440 1020 470 {lab=T3}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l_t3_1020_470 lab=T3}
N 950 500 980 500 {lab=below_three}
C {devices/lab_pin.sym} 950 500 0 0 {name=l_below_three_980_500 lab=below_three}
N 1020 530 1020 560 {lab=VSS}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l_vss_1020_530 lab=VSS}
N 1020 500 1050 500 {lab=VSS}
C {devices/lab_pin.sym} 1050 500 0 1 {name=l_vss_1020_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=Mfour_p
W=0.42
L=0.5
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
N 1220 530 1220 560 {lab=below_four}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l_below_four_1220_530 lab=below_four}
N 1150 500 1180 500 {lab=B7}
C {devices/lab_pin.sym} 1150 500 0 0 {name=l_b7_1180_500 lab=B7}
N 1220 440 1220 470 {lab=VDD}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l_vdd_1220_470 lab=VDD}
N 1220 500 1250 500 {lab=VDD}
C {devices/lab_pin.sym} 1250 500 0 1 {name=l_vdd_1220_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=Mfour_n
W=0.42
L=0.5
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
N 1420 440 1420 470 {lab=below_four}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l_below_four_1420_470 lab=below_four}
N 1350 500 1380 500 {lab=B7}
C {devices/lab_pin.sym} 1350 500 0 0 {name=l_b7_1380_500 lab=B7}
N 1420 530 1420 560 {lab=VSS}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l_vss_1420_530 lab=VSS}
N 1420 500 1450 500 {lab=VSS}
C {devices/lab_pin.sym} 1450 500 0 1 {name=l_vss_1420_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Mt4_p
W=1.5
L=0.5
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
N 20 730 20 760 {lab=T4}
C {devices/lab_pin.sym} 20 760 0 0 {name=l_t4_20_730 lab=T4}
N -50 700 -20 700 {lab=below_four}
C {devices/lab_pin.sym} -50 700 0 0 {name=l_below_four_-20_700 lab=below_four}
N 20 640 20 670 {lab=VDD}
C {devices/lab_pin.sym} 20 640 0 0 {name=l_vdd_20_670 lab=VDD}
N 20 700 50 700 {lab=VDD}
C {devices/lab_pin.sym} 50 700 0 1 {name=l_vdd_20_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=Mt4_n
W=0.42
L=0.5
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
N 220 640 220 670 {lab=T4}
C {devices/lab_pin.sym} 220 640 0 0 {name=l_t4_220_670 lab=T4}
N 150 700 180 700 {lab=below_four}
C {devices/lab_pin.sym} 150 700 0 0 {name=l_below_four_180_700 lab=below_four}
N 220 730 220 760 {lab=VSS}
C {devices/lab_pin.sym} 220 760 0 0 {name=l_vss_220_730 lab=VSS}
N 220 700 250 700 {lab=VSS}
C {devices/lab_pin.sym} 250 700 0 1 {name=l_vss_220_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=Mfive_p7
W=0.42
L=0.5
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
N 420 730 420 760 {lab=below_five}
C {devices/lab_pin.sym} 420 760 0 0 {name=l_below_five_420_730 lab=below_five}
N 350 700 380 700 {lab=B7}
C {devices/lab_pin.sym} 350 700 0 0 {name=l_b7_380_700 lab=B7}
N 420 640 420 670 {lab=VDD}
C {devices/lab_pin.sym} 420 640 0 0 {name=l_vdd_420_670 lab=VDD}
N 420 700 450 700 {lab=VDD}
C {devices/lab_pin.sym} 450 700 0 1 {name=l_vdd_420_700 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=Mfive_p6
W=0.42
L=0.5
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
N 620 730 620 760 {lab=five_a}
C {devices/lab_pin.sym} 620 760 0 0 {name=l_five_a_620_730 lab=five_a}
N 550 700 580 700 {lab=B6}
C {devices/lab_pin.sym} 550 700 0 0 {name=l_b6_580_700 lab=B6}
N 620 640 620 670 {lab=VDD}
C {devices/lab_pin.sym} 620 640 0 0 {name=l_vdd_620_670 lab=VDD}
N 620 700 650 700 {lab=VDD}
C {devices/lab_pin.sym} 650 700 0 1 {name=l_vdd_620_700 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=Mfive_p5
W=0.42
L=0.5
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
N 820 730 820 760 {lab=below_five}
C {devices/lab_pin.sym} 820 760 0 0 {name=l_below_five_820_730 lab=below_five}
N 750 700 780 700 {lab=B5}
C {devices/lab_pin.sym} 750 700 0 0 {name=l_b5_780_700 lab=B5}
N 820 640 820 670 {lab=five_a}
C {devices/lab_pin.sym} 820 640 0 0 {name=l_five_a_820_670 lab=five_a}
N 820 700 850 700 {lab=VDD}
C {devices/lab_pin.sym} 850 700 0 1 {name=l_vdd_820_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=Mfive_n7
W=0.42
L=0.5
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
N 1020 640 1020 670 {lab=below_five}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l_below_five_1020_670 lab=below_five}
N 950 700 980 700 {lab=B7}
C {devices/lab_pin.sym} 950 700 0 0 {name=l_b7_980_700 lab=B7}
N 1020 730 1020 760 {lab=five_b}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l_five_b_1020_730 lab=five_b}
N 1020 700 1050 700 {lab=VSS}
C {devices/lab_pin.sym} 1050 700 0 1 {name=l_vss_1020_700 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=Mfive_n6
W=0.42
L=0.5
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
N 1220 640 1220 670 {lab=five_b}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l_five_b_1220_670 lab=five_b}
N 1150 700 1180 700 {lab=B6}
C {devices/lab_pin.sym} 1150 700 0 0 {name=l_b6_1180_700 lab=B6}
N 1220 730 1220 760 {lab=VSS}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l_vss_1220_730 lab=VSS}
N 1220 700 1250 700 {lab=VSS}
C {devices/lab_pin.sym} 1250 700 0 1 {name=l_vss_1220_700 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 700 0 0 {name=Mfive_n5
W=0.42
L=0.5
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
N 1420 640 1420 670 {lab=five_b}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l_five_b_1420_670 lab=five_b}
N 1350 700 1380 700 {lab=B5}
C {devices/lab_pin.sym} 1350 700 0 0 {name=l_b5_1380_700 lab=B5}
N 1420 730 1420 760 {lab=VSS}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l_vss_1420_730 lab=VSS}
N 1420 700 1450 700 {lab=VSS}
C {devices/lab_pin.sym} 1450 700 0 1 {name=l_vss_1420_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mt5_p
W=1.5
L=0.5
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
N 20 930 20 960 {lab=T5}
C {devices/lab_pin.sym} 20 960 0 0 {name=l_t5_20_930 lab=T5}
N -50 900 -20 900 {lab=below_five}
C {devices/lab_pin.sym} -50 900 0 0 {name=l_below_five_-20_900 lab=below_five}
N 20 840 20 870 {lab=VDD}
C {devices/lab_pin.sym} 20 840 0 0 {name=l_vdd_20_870 lab=VDD}
N 20 900 50 900 {lab=VDD}
C {devices/lab_pin.sym} 50 900 0 1 {name=l_vdd_20_900 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=Mt5_n
W=0.42
L=0.5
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
N 220 840 220 870 {lab=T5}
C {devices/lab_pin.sym} 220 840 0 0 {name=l_t5_220_870 lab=T5}
N 150 900 180 900 {lab=below_five}
C {devices/lab_pin.sym} 150 900 0 0 {name=l_below_five_180_900 lab=below_five}
N 220 930 220 960 {lab=VSS}
C {devices/lab_pin.sym} 220 960 0 0 {name=l_vss_220_930 lab=VSS}
N 220 900 250 900 {lab=VSS}
C {devices/lab_pin.sym} 250 900 0 1 {name=l_vss_220_900 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Msix_p7
W=0.42
L=0.5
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
N 420 930 420 960 {lab=below_six}
C {devices/lab_pin.sym} 420 960 0 0 {name=l_below_six_420_930 lab=below_six}
N 350 900 380 900 {lab=B7}
C {devices/lab_pin.sym} 350 900 0 0 {name=l_b7_380_900 lab=B7}
N 420 840 420 870 {lab=VDD}
C {devices/lab_pin.sym} 420 840 0 0 {name=l_vdd_420_870 lab=VDD}
N 420 900 450 900 {lab=VDD}
C {devices/lab_pin.sym} 450 900 0 1 {name=l_vdd_420_900 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=Msix_p6
W=0.42
L=0.5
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
N 620 930 620 960 {lab=below_six}
C {devices/lab_pin.sym} 620 960 0 0 {name=l_below_six_620_930 lab=below_six}
N 550 900 580 900 {lab=B6}
C {devices/lab_pin.sym} 550 900 0 0 {name=l_b6_580_900 lab=B6}
N 620 840 620 870 {lab=VDD}
C {devices/lab_pin.sym} 620 840 0 0 {name=l_vdd_620_870 lab=VDD}
N 620 900 650 900 {lab=VDD}
C {devices/lab_pin.sym} 650 900 0 1 {name=l_vdd_620_900 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=Msix_n7
W=0.42
L=0.5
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
N 820 840 820 870 {lab=below_six}
C {devices/lab_pin.sym} 820 840 0 0 {name=l_below_six_820_870 lab=below_six}
N 750 900 780 900 {lab=B7}
C {devices/lab_pin.sym} 750 900 0 0 {name=l_b7_780_900 lab=B7}
N 820 930 820 960 {lab=six_a}
C {devices/lab_pin.sym} 820 960 0 0 {name=l_six_a_820_930 lab=six_a}
N 820 900 850 900 {lab=VSS}
C {devices/lab_pin.sym} 850 900 0 1 {name=l_vss_820_900 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=Msix_n6
W=0.42
L=0.5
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
N 1020 840 1020 870 {lab=six_a}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l_six_a_1020_870 lab=six_a}
N 950 900 980 900 {lab=B6}
C {devices/lab_pin.sym} 950 900 0 0 {name=l_b6_980_900 lab=B6}
N 1020 930 1020 960 {lab=VSS}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l_vss_1020_930 lab=VSS}
N 1020 900 1050 900 {lab=VSS}
C {devices/lab_pin.sym} 1050 900 0 1 {name=l_vss_1020_900 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mt6_p
W=1.5
L=0.5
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
N 1220 930 1220 960 {lab=T6}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l_t6_1220_930 lab=T6}
N 1150 900 1180 900 {lab=below_six}
C {devices/lab_pin.sym} 1150 900 0 0 {name=l_below_six_1180_900 lab=below_six}
N 1220 840 1220 870 {lab=VDD}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l_vdd_1220_870 lab=VDD}
N 1220 900 1250 900 {lab=VDD}
C {devices/lab_pin.sym} 1250 900 0 1 {name=l_vdd_1220_900 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=Mt6_n
W=0.42
L=0.5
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
N 1420 840 1420 870 {lab=T6}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l_t6_1420_870 lab=T6}
N 1350 900 1380 900 {lab=below_six}
C {devices/lab_pin.sym} 1350 900 0 0 {name=l_below_six_1380_900 lab=below_six}
N 1420 930 1420 960 {lab=VSS}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l_vss_1420_930 lab=VSS}
N 1420 900 1450 900 {lab=VSS}
C {devices/lab_pin.sym} 1450 900 0 1 {name=l_vss_1420_900 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=Mall_p7
W=0.42
L=0.5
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
N 20 1130 20 1160 {lab=below_all}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l_below_all_20_1130 lab=below_all}
N -50 1100 -20 1100 {lab=B7}
C {devices/lab_pin.sym} -50 1100 0 0 {name=l_b7_-20_1100 lab=B7}
N 20 1040 20 1070 {lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l_vdd_20_1070 lab=VDD}
N 20 1100 50 1100 {lab=VDD}
C {devices/lab_pin.sym} 50 1100 0 1 {name=l_vdd_20_1100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=Mall_p6
W=0.42
L=0.5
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
N 220 1130 220 1160 {lab=below_all}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l_below_all_220_1130 lab=below_all}
N 150 1100 180 1100 {lab=B6}
C {devices/lab_pin.sym} 150 1100 0 0 {name=l_b6_180_1100 lab=B6}
N 220 1040 220 1070 {lab=VDD}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l_vdd_220_1070 lab=VDD}
N 220 1100 250 1100 {lab=VDD}
C {devices/lab_pin.sym} 250 1100 0 1 {name=l_vdd_220_1100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Mall_p5
W=0.42
L=0.5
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
N 420 1130 420 1160 {lab=below_all}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l_below_all_420_1130 lab=below_all}
N 350 1100 380 1100 {lab=B5}
C {devices/lab_pin.sym} 350 1100 0 0 {name=l_b5_380_1100 lab=B5}
N 420 1040 420 1070 {lab=VDD}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l_vdd_420_1070 lab=VDD}
N 420 1100 450 1100 {lab=VDD}
C {devices/lab_pin.sym} 450 1100 0 1 {name=l_vdd_420_1100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=Mall_n7
W=0.42
L=0.5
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
N 620 1040 620 1070 {lab=below_all}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l_below_all_620_1070 lab=below_all}
N 550 1100 580 1100 {lab=B7}
C {devices/lab_pin.sym} 550 1100 0 0 {name=l_b7_580_1100 lab=B7}
N 620 1130 620 1160 {lab=all_a}
C {devices/lab_pin.sym} 620 1160 0 0 {name=l_all_a_620_1130 lab=all_a}
N 620 1100 650 1100 {lab=VSS}
C {devices/lab_pin.sym} 650 1100 0 1 {name=l_vss_620_1100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=Mall_n6
W=0.42
L=0.5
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
N 820 1040 820 1070 {lab=all_a}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l_all_a_820_1070 lab=all_a}
N 750 1100 780 1100 {lab=B6}
C {devices/lab_pin.sym} 750 1100 0 0 {name=l_b6_780_1100 lab=B6}
N 820 1130 820 1160 {lab=all_b}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l_all_b_820_1130 lab=all_b}
N 820 1100 850 1100 {lab=VSS}
C {devices/lab_pin.sym} 850 1100 0 1 {name=l_vss_820_1100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=Mall_n5
W=0.42
L=0.5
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
N 1020 1040 1020 1070 {lab=all_b}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l_all_b_1020_1070 lab=all_b}
N 950 1100 980 1100 {lab=B5}
C {devices/lab_pin.sym} 950 1100 0 0 {name=l_b5_980_1100 lab=B5}
N 1020 1130 1020 1160 {lab=VSS}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l_vss_1020_1130 lab=VSS}
N 1020 1100 1050 1100 {lab=VSS}
C {devices/lab_pin.sym} 1050 1100 0 1 {name=l_vss_1020_1100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=Mt7_p
W=1.5
L=0.5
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
N 1220 1130 1220 1160 {lab=T7}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l_t7_1220_1130 lab=T7}
N 1150 1100 1180 1100 {lab=below_all}
C {devices/lab_pin.sym} 1150 1100 0 0 {name=l_below_all_1180_1100 lab=below_all}
N 1220 1040 1220 1070 {lab=VDD}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l_vdd_1220_1070 lab=VDD}
N 1220 1100 1250 1100 {lab=VDD}
C {devices/lab_pin.sym} 1250 1100 0 1 {name=l_vdd_1220_1100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=Mt7_n
W=0.42
L=0.5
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
N 1420 1040 1420 1070 {lab=T7}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l_t7_1420_1070 lab=T7}
N 1350 1100 1380 1100 {lab=below_all}
C {devices/lab_pin.sym} 1350 1100 0 0 {name=l_below_all_1380_1100 lab=below_all}
N 1420 1130 1420 1160 {lab=VSS}
C {devices/lab_pin.sym} 1420 1160 0 0 {name=l_vss_1420_1130 lab=VSS}
N 1420 1100 1450 1100 {lab=VSS}
C {devices/lab_pin.sym} 1450 1100 0 1 {name=l_vss_1420_1100 lab=VSS}
