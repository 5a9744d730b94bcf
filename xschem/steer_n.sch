v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -270 420 -230 {lab=OUT}
N 620 -270 620 -230 {lab=DUMP}
N 340 -200 380 -200 {lab=SW_OUT}
N 540 -200 580 -200 {lab=SW_DUMP}
N 420 -200 460 -200 {lab=VSS}
N 620 -200 660 -200 {lab=VSS}
N 420 -170 420 -130 {lab=TAIL}
N 620 -170 620 -130 {lab=TAIL}
N 420 -130 520 -130 {lab=TAIL}
N 520 -130 620 -130 {lab=TAIL}
N 520 -130 520 -90 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -270 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l2 lab=DUMP}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l3 lab=SW_OUT}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l4 lab=SW_DUMP}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l7 lab=TAIL}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=OUT}
C {devices/iopin.sym} 120 -370 0 1 {name=p2 lab=DUMP}
C {devices/ipin.sym} 120 -340 0 0 {name=p3 lab=SW_OUT}
C {devices/ipin.sym} 120 -310 0 0 {name=p4 lab=SW_DUMP}
C {devices/iopin.sym} 120 -280 0 1 {name=p5 lab=TAIL}
C {devices/iopin.sym} 120 -250 0 1 {name=p6 lab=VSS}
