v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CK}
C {devices/opin.sym} -200 30 0 1 {name=p2 lab=CLK}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=CLK_B}
C {devices/iopin.sym} -200 90 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 120 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mfirst_n
W=5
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
N 20 40 20 70 {lab=CLK_B}
C {devices/lab_pin.sym} 20 40 0 0 {name=l_clk_b_20_70 lab=CLK_B}
N -50 100 -20 100 {lab=CK}
C {devices/lab_pin.sym} -50 100 0 0 {name=l_ck_-20_100 lab=CK}
N 20 130 20 160 {lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_vss_20_130 lab=VSS}
N 20 100 50 100 {lab=VSS}
C {devices/lab_pin.sym} 50 100 0 1 {name=l_vss_20_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=Mfirst_p
W=3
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
N 220 130 220 160 {lab=CLK_B}
C {devices/lab_pin.sym} 220 160 0 0 {name=l_clk_b_220_130 lab=CLK_B}
N 150 100 180 100 {lab=CK}
C {devices/lab_pin.sym} 150 100 0 0 {name=l_ck_180_100 lab=CK}
N 220 40 220 70 {lab=VDD}
C {devices/lab_pin.sym} 220 40 0 0 {name=l_vdd_220_70 lab=VDD}
N 220 100 250 100 {lab=VDD}
C {devices/lab_pin.sym} 250 100 0 1 {name=l_vdd_220_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Msecond_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 40 420 70 {lab=CLK}
C {devices/lab_pin.sym} 420 40 0 0 {name=l_clk_420_70 lab=CLK}
N 350 100 380 100 {lab=CLK_B}
C {devices/lab_pin.sym} 350 100 0 0 {name=l_clk_b_380_100 lab=CLK_B}
N 420 130 420 160 {lab=VSS}
C {devices/lab_pin.sym} 420 160 0 0 {name=l_vss_420_130 lab=VSS}
N 420 100 450 100 {lab=VSS}
C {devices/lab_pin.sym} 450 100 0 1 {name=l_vss_420_100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=Msecond_p
W=6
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
N 620 130 620 160 {lab=CLK}
C {devices/lab_pin.sym} 620 160 0 0 {name=l_clk_620_130 lab=CLK}
N 550 100 580 100 {lab=CLK_B}
C {devices/lab_pin.sym} 550 100 0 0 {name=l_clk_b_580_100 lab=CLK_B}
N 620 40 620 70 {lab=VDD}
C {devices/lab_pin.sym} 620 40 0 0 {name=l_vdd_620_70 lab=VDD}
N 620 100 650 100 {lab=VDD}
C {devices/lab_pin.sym} 650 100 0 1 {name=l_vdd_620_100 lab=VDD}
