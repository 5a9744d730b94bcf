v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -270 420 -230 {lab=D}
N 340 -200 380 -200 {lab=VBN}
N 420 -170 420 -130 {lab=VSS}
N 420 -200 460 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
W=1
L=12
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
C {devices/lab_pin.sym} 420 -270 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l4 lab=VSS}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=D}
C {devices/ipin.sym} 120 -370 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} 120 -340 0 1 {name=p3 lab=VSS}
