v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 -580 360 -540 {lab=OUT}
N 440 -580 440 -540 {lab=DUMP}
N 260 -480 300 -480 {lab=SW_OUT}
N 260 -440 300 -440 {lab=SW_DUMP}
N 500 -460 540 -460 {lab=VSS}
N 400 -380 400 -350 {lab=TAIL}
N 400 -350 400 -320 {lab=TAIL}
N 320 -290 360 -290 {lab=VCN}
N 400 -290 440 -290 {lab=VSS}
N 400 -260 400 -230 {lab=DRAIN}
N 400 -230 400 -200 {lab=DRAIN}
N 300 -140 340 -140 {lab=VBN}
N 400 -80 400 -40 {lab=VSS}
C {steer_n.sym} 400 -460 0 0 {name=x2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -290 0 0 {name=M1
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
C {unit_n.sym} 400 -140 0 0 {name=x1}
C {devices/lab_pin.sym} 360 -580 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 440 -580 0 1 {name=l2 lab=DUMP}
C {devices/lab_pin.sym} 260 -480 0 0 {name=l3 lab=SW_OUT}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l4 lab=SW_DUMP}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l9 lab=VCN}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l11 lab=DRAIN}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=OUT}
C {devices/iopin.sym} 120 -370 0 1 {name=p2 lab=DUMP}
C {devices/ipin.sym} 120 -340 0 0 {name=p3 lab=SW_OUT}
C {devices/ipin.sym} 120 -310 0 0 {name=p4 lab=SW_DUMP}
C {devices/ipin.sym} 120 -280 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 120 -250 0 0 {name=p6 lab=VCN}
C {devices/iopin.sym} 120 -220 0 1 {name=p7 lab=VSS}
