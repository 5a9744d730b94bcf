v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=CLK_B}
C {devices/opin.sym} -200 90 0 1 {name=p4 lab=Q}
C {devices/opin.sym} -200 120 0 1 {name=p5 lab=Q_B}
C {devices/iopin.sym} -200 150 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 180 0 1 {name=p7 lab=VSS}
C {devices/iopin.sym} -200 210 0 1 {name=p8 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mmaster_input_n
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
N 20 40 20 70 {lab=D}
C {devices/lab_pin.sym} 20 40 0 0 {name=l_d_20_70 lab=D}
N -50 100 -20 100 {lab=CLK_B}
C {devices/lab_pin.sym} -50 100 0 0 {name=l_clk_b_-20_100 lab=CLK_B}
N 20 130 20 160 {lab=store}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_store_20_130 lab=store}
N 20 100 50 100 {lab=VSS}
C {devices/lab_pin.sym} 50 100 0 1 {name=l_vss_20_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=Mmaster_input_p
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
N 220 130 220 160 {lab=D}
C {devices/lab_pin.sym} 220 160 0 0 {name=l_d_220_130 lab=D}
N 150 100 180 100 {lab=CLK}
C {devices/lab_pin.sym} 150 100 0 0 {name=l_clk_180_100 lab=CLK}
N 220 40 220 70 {lab=store}
C {devices/lab_pin.sym} 220 40 0 0 {name=l_store_220_70 lab=store}
N 220 100 250 100 {lab=VDD}
C {devices/lab_pin.sym} 250 100 0 1 {name=l_vdd_220_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Mmaster_first_n
W=1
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
N 420 40 420 70 {lab=master_bar}
C {devices/lab_pin.sym} 420 40 0 0 {name=l_master_bar_420_70 lab=master_bar}
N 350 100 380 100 {lab=store}
C {devices/lab_pin.sym} 350 100 0 0 {name=l_store_380_100 lab=store}
N 420 130 420 160 {lab=VSS}
C {devices/lab_pin.sym} 420 160 0 0 {name=l_vss_420_130 lab=VSS}
N 420 100 450 100 {lab=VSS}
C {devices/lab_pin.sym} 450 100 0 1 {name=l_vss_420_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=Mmaster_first_p
W=2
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
N 620 130 620 160 {lab=master_bar}
C {devices/lab_pin.sym} 620 160 0 0 {name=l_master_bar_620_130 lab=master_bar}
N 550 100 580 100 {lab=store}
C {devices/lab_pin.sym} 550 100 0 0 {name=l_store_580_100 lab=store}
N 620 40 620 70 {lab=VDD}
C {devices/lab_pin.sym} 620 40 0 0 {name=l_vdd_620_70 lab=VDD}
N 620 100 650 100 {lab=VDD}
C {devices/lab_pin.sym} 650 100 0 1 {name=l_vdd_620_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=Mmaster_hold_n
W=0.42
L=4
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
N 820 40 820 70 {lab=store}
C {devices/lab_pin.sym} 820 40 0 0 {name=l_store_820_70 lab=store}
N 750 100 780 100 {lab=master_bar}
C {devices/lab_pin.sym} 750 100 0 0 {name=l_master_bar_780_100 lab=master_bar}
N 820 130 820 160 {lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l_vss_820_130 lab=VSS}
N 820 100 850 100 {lab=VSS}
C {devices/lab_pin.sym} 850 100 0 1 {name=l_vss_820_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Mmaster_hold_p
W=0.42
L=4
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
N 1020 130 1020 160 {lab=store}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_store_1020_130 lab=store}
N 950 100 980 100 {lab=master_bar}
C {devices/lab_pin.sym} 950 100 0 0 {name=l_master_bar_980_100 lab=master_bar}
N 1020 40 1020 70 {lab=VDD}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l_vdd_1020_70 lab=VDD}
N 1020 100 1050 100 {lab=VDD}
C {devices/lab_pin.sym} 1050 100 0 1 {name=l_vdd_1020_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=Mmaster_second_n
W=1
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
N 1220 40 1220 70 {lab=master}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l_master_1220_70 lab=master}
N 1150 100 1180 100 {lab=master_bar}
C {devices/lab_pin.sym} 1150 100 0 0 {name=l_master_bar_1180_100 lab=master_bar}
N 1220 130 1220 160 {lab=VSS}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l_vss_1220_130 lab=VSS}
N 1220 100 1250 100 {lab=VSS}
C {devices/lab_pin.sym} 1250 100 0 1 {name=l_vss_1220_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=Mmaster_second_p
W=2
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
N 1420 130 1420 160 {lab=master}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l_master_1420_130 lab=master}
N 1350 100 1380 100 {lab=master_bar}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l_master_bar_1380_100 lab=master_bar}
N 1420 40 1420 70 {lab=VDD}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l_vdd_1420_70 lab=VDD}
N 1420 100 1450 100 {lab=VDD}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l_vdd_1420_100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mpass_p
W=2
L=0.35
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
N 20 330 20 360 {lab=set}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_set_20_330 lab=set}
N -50 300 -20 300 {lab=CLK_B}
C {devices/lab_pin.sym} -50 300 0 0 {name=l_clk_b_-20_300 lab=CLK_B}
N 20 240 20 270 {lab=master}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_master_20_270 lab=master}
N 20 300 50 300 {lab=VDD}
C {devices/lab_pin.sym} 50 300 0 1 {name=l_vdd_20_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=Mpass_n
W=0.42
L=0.35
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
N 220 240 220 270 {lab=set}
C {devices/lab_pin.sym} 220 240 0 0 {name=l_set_220_270 lab=set}
N 150 300 180 300 {lab=CLK}
C {devices/lab_pin.sym} 150 300 0 0 {name=l_clk_180_300 lab=CLK}
N 220 330 220 360 {lab=master}
C {devices/lab_pin.sym} 220 360 0 0 {name=l_master_220_330 lab=master}
N 220 300 250 300 {lab=VSS}
C {devices/lab_pin.sym} 250 300 0 1 {name=l_vss_220_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Mpass_p_bar
W=2
L=0.35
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
N 420 330 420 360 {lab=set_bar}
C {devices/lab_pin.sym} 420 360 0 0 {name=l_set_bar_420_330 lab=set_bar}
N 350 300 380 300 {lab=CLK_B}
C {devices/lab_pin.sym} 350 300 0 0 {name=l_clk_b_380_300 lab=CLK_B}
N 420 240 420 270 {lab=master_bar}
C {devices/lab_pin.sym} 420 240 0 0 {name=l_master_bar_420_270 lab=master_bar}
N 420 300 450 300 {lab=VDD}
C {devices/lab_pin.sym} 450 300 0 1 {name=l_vdd_420_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=Mpass_n_bar
W=0.42
L=0.35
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
N 620 240 620 270 {lab=set_bar}
C {devices/lab_pin.sym} 620 240 0 0 {name=l_set_bar_620_270 lab=set_bar}
N 550 300 580 300 {lab=CLK}
C {devices/lab_pin.sym} 550 300 0 0 {name=l_clk_580_300 lab=CLK}
N 620 330 620 360 {lab=master_bar}
C {devices/lab_pin.sym} 620 360 0 0 {name=l_master_bar_620_330 lab=master_bar}
N 620 300 650 300 {lab=VSS}
C {devices/lab_pin.sym} 650 300 0 1 {name=l_vss_620_300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mkeep_n
W=0.42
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
N 820 240 820 270 {lab=set_bar}
C {devices/lab_pin.sym} 820 240 0 0 {name=l_set_bar_820_270 lab=set_bar}
N 750 300 780 300 {lab=set}
C {devices/lab_pin.sym} 750 300 0 0 {name=l_set_780_300 lab=set}
N 820 330 820 360 {lab=VSS}
C {devices/lab_pin.sym} 820 360 0 0 {name=l_vss_820_330 lab=VSS}
N 820 300 850 300 {lab=VSS}
C {devices/lab_pin.sym} 850 300 0 1 {name=l_vss_820_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=Mkeep_p
W=0.42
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
N 1020 330 1020 360 {lab=set_bar}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_set_bar_1020_330 lab=set_bar}
N 950 300 980 300 {lab=set}
C {devices/lab_pin.sym} 950 300 0 0 {name=l_set_980_300 lab=set}
N 1020 240 1020 270 {lab=VDD}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l_vdd_1020_270 lab=VDD}
N 1020 300 1050 300 {lab=VDD}
C {devices/lab_pin.sym} 1050 300 0 1 {name=l_vdd_1020_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mkeep_n_bar
W=0.42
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
N 1220 240 1220 270 {lab=set}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l_set_1220_270 lab=set}
N 1150 300 1180 300 {lab=set_bar}
C {devices/lab_pin.sym} 1150 300 0 0 {name=l_set_bar_1180_300 lab=set_bar}
N 1220 330 1220 360 {lab=VSS}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l_vss_1220_330 lab=VSS}
N 1220 300 1250 300 {lab=VSS}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l_vss_1220_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=Mkeep_p_bar
W=0.42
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
N 1420 330 1420 360 {lab=set}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l_set_1420_330 lab=set}
N 1350 300 1380 300 {lab=set_bar}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l_set_bar_1380_300 lab=set_bar}
N 1420 240 1420 270 {lab=VDD}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l_vdd_1420_270 lab=VDD}
N 1420 300 1450 300 {lab=VDD}
C {devices/lab_pin.sym} 1450 300 0 1 {name=l_vdd_1420_300 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=Minvert_n
W=1
L=0.35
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
N 20 440 20 470 {lab=turn}
C {devices/lab_pin.sym} 20 440 0 0 {name=l_turn_20_470 lab=turn}
N -50 500 -20 500 {lab=set}
C {devices/lab_pin.sym} -50 500 0 0 {name=l_set_-20_500 lab=set}
N 20 530 20 560 {lab=VSS}
C {devices/lab_pin.sym} 20 560 0 0 {name=l_vss_20_530 lab=VSS}
N 20 500 50 500 {lab=VSS}
C {devices/lab_pin.sym} 50 500 0 1 {name=l_vss_20_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=Minvert_p
W=1
L=0.4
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
N 220 530 220 560 {lab=turn}
C {devices/lab_pin.sym} 220 560 0 0 {name=l_turn_220_530 lab=turn}
N 150 500 180 500 {lab=set}
C {devices/lab_pin.sym} 150 500 0 0 {name=l_set_180_500 lab=set}
N 220 440 220 470 {lab=VDD}
C {devices/lab_pin.sym} 220 440 0 0 {name=l_vdd_220_470 lab=VDD}
N 220 500 250 500 {lab=VDD}
C {devices/lab_pin.sym} 250 500 0 1 {name=l_vdd_220_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=Mbuffer_n
W=1
L=0.35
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
N 420 440 420 470 {lab=boost}
C {devices/lab_pin.sym} 420 440 0 0 {name=l_boost_420_470 lab=boost}
N 350 500 380 500 {lab=turn}
C {devices/lab_pin.sym} 350 500 0 0 {name=l_turn_380_500 lab=turn}
N 420 530 420 560 {lab=VSS}
C {devices/lab_pin.sym} 420 560 0 0 {name=l_vss_420_530 lab=VSS}
N 420 500 450 500 {lab=VSS}
C {devices/lab_pin.sym} 450 500 0 1 {name=l_vss_420_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=Mbuffer_p
W=2
L=0.4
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
N 620 530 620 560 {lab=boost}
C {devices/lab_pin.sym} 620 560 0 0 {name=l_boost_620_530 lab=boost}
N 550 500 580 500 {lab=turn}
C {devices/lab_pin.sym} 550 500 0 0 {name=l_turn_580_500 lab=turn}
N 620 440 620 470 {lab=VDD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l_vdd_620_470 lab=VDD}
N 620 500 650 500 {lab=VDD}
C {devices/lab_pin.sym} 650 500 0 1 {name=l_vdd_620_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=Mboost_n
W=6
L=0.35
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
N 820 440 820 470 {lab=VDD}
C {devices/lab_pin.sym} 820 440 0 0 {name=l_vdd_820_470 lab=VDD}
N 750 500 780 500 {lab=boost}
C {devices/lab_pin.sym} 750 500 0 0 {name=l_boost_780_500 lab=boost}
N 820 530 820 560 {lab=Q}
C {devices/lab_pin.sym} 820 560 0 0 {name=l_q_820_530 lab=Q}
N 820 500 850 500 {lab=VSS}
C {devices/lab_pin.sym} 850 500 0 1 {name=l_vss_820_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=Mlevel_p
W=1.5
L=0.35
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
N 1020 530 1020 560 {lab=Q}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l_q_1020_530 lab=Q}
N 950 500 980 500 {lab=boost_bar}
C {devices/lab_pin.sym} 950 500 0 0 {name=l_boost_bar_980_500 lab=boost_bar}
N 1020 440 1020 470 {lab=VSWN}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l_vswn_1020_470 lab=VSWN}
N 1020 500 1050 500 {lab=VDD}
C {devices/lab_pin.sym} 1050 500 0 1 {name=l_vdd_1020_500 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=Mpark_n
W=1.2
L=0.35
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
N 1220 440 1220 470 {lab=Q}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l_q_1220_470 lab=Q}
N 1150 500 1180 500 {lab=boost_bar}
C {devices/lab_pin.sym} 1150 500 0 0 {name=l_boost_bar_1180_500 lab=boost_bar}
N 1220 530 1220 560 {lab=VSS}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l_vss_1220_530 lab=VSS}
N 1220 500 1250 500 {lab=VSS}
C {devices/lab_pin.sym} 1250 500 0 1 {name=l_vss_1220_500 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=Minvert_n_bar
W=1
L=0.35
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
N 1420 440 1420 470 {lab=turn_bar}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l_turn_bar_1420_470 lab=turn_bar}
N 1350 500 1380 500 {lab=set_bar}
C {devices/lab_pin.sym} 1350 500 0 0 {name=l_set_bar_1380_500 lab=set_bar}
N 1420 530 1420 560 {lab=VSS}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l_vss_1420_530 lab=VSS}
N 1420 500 1450 500 {lab=VSS}
C {devices/lab_pin.sym} 1450 500 0 1 {name=l_vss_1420_500 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Minvert_p_bar
W=1
L=0.4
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
N 20 730 20 760 {lab=turn_bar}
C {devices/lab_pin.sym} 20 760 0 0 {name=l_turn_bar_20_730 lab=turn_bar}
N -50 700 -20 700 {lab=set_bar}
C {devices/lab_pin.sym} -50 700 0 0 {name=l_set_bar_-20_700 lab=set_bar}
N 20 640 20 670 {lab=VDD}
C {devices/lab_pin.sym} 20 640 0 0 {name=l_vdd_20_670 lab=VDD}
N 20 700 50 700 {lab=VDD}
C {devices/lab_pin.sym} 50 700 0 1 {name=l_vdd_20_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=Mbuffer_n_bar
W=1
L=0.35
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
N 220 640 220 670 {lab=boost_bar}
C {devices/lab_pin.sym} 220 640 0 0 {name=l_boost_bar_220_670 lab=boost_bar}
N 150 700 180 700 {lab=turn_bar}
C {devices/lab_pin.sym} 150 700 0 0 {name=l_turn_bar_180_700 lab=turn_bar}
N 220 730 220 760 {lab=VSS}
C {devices/lab_pin.sym} 220 760 0 0 {name=l_vss_220_730 lab=VSS}
N 220 700 250 700 {lab=VSS}
C {devices/lab_pin.sym} 250 700 0 1 {name=l_vss_220_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=Mbuffer_p_bar
W=2
L=0.4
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
N 420 730 420 760 {lab=boost_bar}
C {devices/lab_pin.sym} 420 760 0 0 {name=l_boost_bar_420_730 lab=boost_bar}
N 350 700 380 700 {lab=turn_bar}
C {devices/lab_pin.sym} 350 700 0 0 {name=l_turn_bar_380_700 lab=turn_bar}
N 420 640 420 670 {lab=VDD}
C {devices/lab_pin.sym} 420 640 0 0 {name=l_vdd_420_670 lab=VDD}
N 420 700 450 700 {lab=VDD}
C {devices/lab_pin.sym} 450 700 0 1 {name=l_vdd_420_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=Mboost_n_bar
W=6
L=0.35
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
N 620 640 620 670 {lab=VDD}
C {devices/lab_pin.sym} 620 640 0 0 {name=l_vdd_620_670 lab=VDD}
N 550 700 580 700 {lab=boost_bar}
C {devices/lab_pin.sym} 550 700 0 0 {name=l_boost_bar_580_700 lab=boost_bar}
N 620 730 620 760 {lab=Q_B}
C {devices/lab_pin.sym} 620 760 0 0 {name=l_q_b_620_730 lab=Q_B}
N 620 700 650 700 {lab=VSS}
C {devices/lab_pin.sym} 650 700 0 1 {name=l_vss_620_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=Mlevel_p_bar
W=1.5
L=0.35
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
N 820 730 820 760 {lab=Q_B}
C {devices/lab_pin.sym} 820 760 0 0 {name=l_q_b_820_730 lab=Q_B}
N 750 700 780 700 {lab=boost}
C {devices/lab_pin.sym} 750 700 0 0 {name=l_boost_780_700 lab=boost}
N 820 640 820 670 {lab=VSWN}
C {devices/lab_pin.sym} 820 640 0 0 {name=l_vswn_820_670 lab=VSWN}
N 820 700 850 700 {lab=VDD}
C {devices/lab_pin.sym} 850 700 0 1 {name=l_vdd_820_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=Mpark_n_bar
W=1.2
L=0.35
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
N 1020 640 1020 670 {lab=Q_B}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l_q_b_1020_670 lab=Q_B}
N 950 700 980 700 {lab=boost}
C {devices/lab_pin.sym} 950 700 0 0 {name=l_boost_980_700 lab=boost}
N 1020 730 1020 760 {lab=VSS}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l_vss_1020_730 lab=VSS}
N 1020 700 1050 700 {lab=VSS}
C {devices/lab_pin.sym} 1050 700 0 1 {name=l_vss_1020_700 lab=VSS}
