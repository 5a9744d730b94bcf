v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -340 340 -340 {lab=VBP}
N 400 -440 400 -400 {lab=VDD}
N 360 -80 360 -40 {lab=OUT}
N 440 -80 440 -40 {lab=DUMP}
N 260 -180 300 -180 {lab=SW_OUT}
N 260 -140 300 -140 {lab=SW_DUMP}
N 500 -160 540 -160 {lab=VDD}
N 400 -280 400 -260 {lab=TAIL}
N 400 -260 400 -240 {lab=TAIL}
C {unit_p.sym} 400 -340 0 0 {name=x1}
C {steer_p.sym} 400 -160 0 0 {name=x2}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l4 lab=DUMP}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l5 lab=SW_OUT}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l6 lab=SW_DUMP}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l8 lab=TAIL}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=OUT}
C {devices/iopin.sym} 120 -370 0 1 {name=p2 lab=DUMP}
C {devices/ipin.sym} 120 -340 0 0 {name=p3 lab=SW_OUT}
C {devices/ipin.sym} 120 -310 0 0 {name=p4 lab=SW_DUMP}
C {devices/ipin.sym} 120 -280 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 120 -250 0 1 {name=p6 lab=VDD}
