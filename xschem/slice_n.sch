v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 -440 360 -400 {lab=OUT}
N 440 -440 440 -400 {lab=DUMP}
N 260 -340 300 -340 {lab=SW_OUT}
N 260 -300 300 -300 {lab=SW_DUMP}
N 500 -320 540 -320 {lab=VSS}
N 300 -140 340 -140 {lab=VBN}
N 400 -80 400 -40 {lab=VSS}
N 400 -240 400 -220 {lab=TAIL}
N 400 -220 400 -200 {lab=TAIL}
C {steer_n.sym} 400 -320 0 0 {name=x2}
C {unit_n.sym} 400 -140 0 0 {name=x1}
C {devices/lab_pin.sym} 360 -440 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 440 -440 0 1 {name=l2 lab=DUMP}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l3 lab=SW_OUT}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l4 lab=SW_DUMP}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l8 lab=TAIL}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=OUT}
C {devices/iopin.sym} 120 -370 0 1 {name=p2 lab=DUMP}
C {devices/ipin.sym} 120 -340 0 0 {name=p3 lab=SW_OUT}
C {devices/ipin.sym} 120 -310 0 0 {name=p4 lab=SW_DUMP}
C {devices/ipin.sym} 120 -280 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} 120 -250 0 1 {name=p6 lab=VSS}
