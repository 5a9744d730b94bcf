v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -200 120 0 1 {name=p5 lab=VSWN}
C {devices/iopin.sym} -200 150 0 1 {name=p6 lab=VSWP}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=VCN}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=CK}
C {devices/ipin.sym} -200 240 0 0 {name=p9 lab=D[7:0]}
C {devices/iopin.sym} -200 270 0 1 {name=p10 lab=OUT}
C {clock_buffer.sym} 200 0 0 0 {name=xclock}
N 70 20 100 20 {lab=CK}
C {devices/lab_pin.sym} 70 20 0 0 {name=l_ck_100_20 lab=CK}
N 300 20 330 20 {lab=clock}
C {devices/lab_pin.sym} 330 20 0 1 {name=l_clock_300_20 lab=clock}
N 300 40 330 40 {lab=clock_bar}
C {devices/lab_pin.sym} 330 40 0 1 {name=l_clock_bar_300_40 lab=clock_bar}
N 300 60 330 60 {lab=VDD}
C {devices/lab_pin.sym} 330 60 0 1 {name=l_vdd_300_60 lab=VDD}
N 300 80 330 80 {lab=VSS}
C {devices/lab_pin.sym} 330 80 0 1 {name=l_vss_300_80 lab=VSS}
C {decoder.sym} 600 0 0 0 {name=xdecoder}
N 470 20 500 20 {lab=D[5]}
C {devices/lab_pin.sym} 470 20 0 0 {name=l_d_5_500_20 lab=D[5]}
N 470 40 500 40 {lab=D[6]}
C {devices/lab_pin.sym} 470 40 0 0 {name=l_d_6_500_40 lab=D[6]}
N 470 60 500 60 {lab=D[7]}
C {devices/lab_pin.sym} 470 60 0 0 {name=l_d_7_500_60 lab=D[7]}
N 700 20 730 20 {lab=segment1_d}
C {devices/lab_pin.sym} 730 20 0 1 {name=l_segment1_d_700_20 lab=segment1_d}
N 700 40 730 40 {lab=segment2_d}
C {devices/lab_pin.sym} 730 40 0 1 {name=l_segment2_d_700_40 lab=segment2_d}
N 700 60 730 60 {lab=segment3_d}
C {devices/lab_pin.sym} 730 60 0 1 {name=l_segment3_d_700_60 lab=segment3_d}
N 700 80 730 80 {lab=segment4_d}
C {devices/lab_pin.sym} 730 80 0 1 {name=l_segment4_d_700_80 lab=segment4_d}
N 700 100 730 100 {lab=segment5_d}
C {devices/lab_pin.sym} 730 100 0 1 {name=l_segment5_d_700_100 lab=segment5_d}
N 700 120 730 120 {lab=segment6_d}
C {devices/lab_pin.sym} 730 120 0 1 {name=l_segment6_d_700_120 lab=segment6_d}
N 700 140 730 140 {lab=segment7_d}
C {devices/lab_pin.sym} 730 140 0 1 {name=l_segment7_d_700_140 lab=segment7_d}
N 700 160 730 160 {lab=VDD}
C {devices/lab_pin.sym} 730 160 0 1 {name=l_vdd_700_160 lab=VDD}
N 700 180 730 180 {lab=VSS}
C {devices/lab_pin.sym} 730 180 0 1 {name=l_vss_700_180 lab=VSS}
C {flop_p.sym} 200 400 0 0 {name=xbit0}
N 70 420 100 420 {lab=D[0]}
C {devices/lab_pin.sym} 70 420 0 0 {name=l_d_0_100_420 lab=D[0]}
N 70 440 100 440 {lab=clock}
C {devices/lab_pin.sym} 70 440 0 0 {name=l_clock_100_440 lab=clock}
N 70 460 100 460 {lab=clock_bar}
C {devices/lab_pin.sym} 70 460 0 0 {name=l_clock_bar_100_460 lab=clock_bar}
N 300 420 330 420 {lab=bit0_q}
C {devices/lab_pin.sym} 330 420 0 1 {name=l_bit0_q_300_420 lab=bit0_q}
N 300 440 330 440 {lab=bit0_q_bar}
C {devices/lab_pin.sym} 330 440 0 1 {name=l_bit0_q_bar_300_440 lab=bit0_q_bar}
N 300 460 330 460 {lab=VDD}
C {devices/lab_pin.sym} 330 460 0 1 {name=l_vdd_300_460 lab=VDD}
N 300 480 330 480 {lab=VSS}
C {devices/lab_pin.sym} 330 480 0 1 {name=l_vss_300_480 lab=VSS}
N 300 500 330 500 {lab=VSWP}
C {devices/lab_pin.sym} 330 500 0 1 {name=l_vswp_300_500 lab=VSWP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=Mbit0_out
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 430 620 460 {lab=OUT}
C {devices/lab_pin.sym} 620 460 0 0 {name=l_out_620_430 lab=OUT}
N 550 400 580 400 {lab=bit0_q}
C {devices/lab_pin.sym} 550 400 0 0 {name=l_bit0_q_580_400 lab=bit0_q}
N 620 340 620 370 {lab=bit0_tail}
C {devices/lab_pin.sym} 620 340 0 0 {name=l_bit0_tail_620_370 lab=bit0_tail}
N 620 400 650 400 {lab=VDD}
C {devices/lab_pin.sym} 650 400 0 1 {name=l_vdd_620_400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=Mbit0_dump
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 430 820 460 {lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l_vss_820_430 lab=VSS}
N 750 400 780 400 {lab=bit0_q_bar}
C {devices/lab_pin.sym} 750 400 0 0 {name=l_bit0_q_bar_780_400 lab=bit0_q_bar}
N 820 340 820 370 {lab=bit0_tail}
C {devices/lab_pin.sym} 820 340 0 0 {name=l_bit0_tail_820_370 lab=bit0_tail}
N 820 400 850 400 {lab=VDD}
C {devices/lab_pin.sym} 850 400 0 1 {name=l_vdd_820_400 lab=VDD}
C {unit_p.sym} 1300 400 0 0 {name=xbit0_cell}
N 1300 460 1300 490 {lab=bit0_tail}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l_bit0_tail_1300_460 lab=bit0_tail}
N 1210 400 1240 400 {lab=VBP}
C {devices/lab_pin.sym} 1210 400 0 0 {name=l_vbp_1240_400 lab=VBP}
N 1300 310 1300 340 {lab=VDD}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l_vdd_1300_340 lab=VDD}
C {flop_p.sym} 200 700 0 0 {name=xbit1}
N 70 720 100 720 {lab=D[1]}
C {devices/lab_pin.sym} 70 720 0 0 {name=l_d_1_100_720 lab=D[1]}
N 70 740 100 740 {lab=clock}
C {devices/lab_pin.sym} 70 740 0 0 {name=l_clock_100_740 lab=clock}
N 70 760 100 760 {lab=clock_bar}
C {devices/lab_pin.sym} 70 760 0 0 {name=l_clock_bar_100_760 lab=clock_bar}
N 300 720 330 720 {lab=bit1_q}
C {devices/lab_pin.sym} 330 720 0 1 {name=l_bit1_q_300_720 lab=bit1_q}
N 300 740 330 740 {lab=bit1_q_bar}
C {devices/lab_pin.sym} 330 740 0 1 {name=l_bit1_q_bar_300_740 lab=bit1_q_bar}
N 300 760 330 760 {lab=VDD}
C {devices/lab_pin.sym} 330 760 0 1 {name=l_vdd_300_760 lab=VDD}
N 300 780 330 780 {lab=VSS}
C {devices/lab_pin.sym} 330 780 0 1 {name=l_vss_300_780 lab=VSS}
N 300 800 330 800 {lab=VSWP}
C {devices/lab_pin.sym} 330 800 0 1 {name=l_vswp_300_800 lab=VSWP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=Mbit1_out
W=1
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 730 620 760 {lab=OUT}
C {devices/lab_pin.sym} 620 760 0 0 {name=l_out_620_730 lab=OUT}
N 550 700 580 700 {lab=bit1_q}
C {devices/lab_pin.sym} 550 700 0 0 {name=l_bit1_q_580_700 lab=bit1_q}
N 620 640 620 670 {lab=bit1_tail}
C {devices/lab_pin.sym} 620 640 0 0 {name=l_bit1_tail_620_670 lab=bit1_tail}
N 620 700 650 700 {lab=VDD}
C {devices/lab_pin.sym} 650 700 0 1 {name=l_vdd_620_700 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=Mbit1_dump
W=1
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 730 820 760 {lab=VSS}
C {devices/lab_pin.sym} 820 760 0 0 {name=l_vss_820_730 lab=VSS}
N 750 700 780 700 {lab=bit1_q_bar}
C {devices/lab_pin.sym} 750 700 0 0 {name=l_bit1_q_bar_780_700 lab=bit1_q_bar}
N 820 640 820 670 {lab=bit1_tail}
C {devices/lab_pin.sym} 820 640 0 0 {name=l_bit1_tail_820_670 lab=bit1_tail}
N 820 700 850 700 {lab=VDD}
C {devices/lab_pin.sym} 850 700 0 1 {name=l_vdd_820_700 lab=VDD}
C {unit_p.sym} 1300 700 0 0 {name=xbit1_cell[1:0]}
N 1300 760 1300 790 {lab=bit1_tail}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l_bit1_tail_1300_760 lab=bit1_tail}
N 1210 700 1240 700 {lab=VBP}
C {devices/lab_pin.sym} 1210 700 0 0 {name=l_vbp_1240_700 lab=VBP}
N 1300 610 1300 640 {lab=VDD}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l_vdd_1300_640 lab=VDD}
C {flop_n.sym} 200 1000 0 0 {name=xbit2}
N 70 1020 100 1020 {lab=D[2]}
C {devices/lab_pin.sym} 70 1020 0 0 {name=l_d_2_100_1020 lab=D[2]}
N 70 1040 100 1040 {lab=clock}
C {devices/lab_pin.sym} 70 1040 0 0 {name=l_clock_100_1040 lab=clock}
N 70 1060 100 1060 {lab=clock_bar}
C {devices/lab_pin.sym} 70 1060 0 0 {name=l_clock_bar_100_1060 lab=clock_bar}
N 300 1020 330 1020 {lab=bit2_q}
C {devices/lab_pin.sym} 330 1020 0 1 {name=l_bit2_q_300_1020 lab=bit2_q}
N 300 1040 330 1040 {lab=bit2_q_bar}
C {devices/lab_pin.sym} 330 1040 0 1 {name=l_bit2_q_bar_300_1040 lab=bit2_q_bar}
N 300 1060 330 1060 {lab=VDD}
C {devices/lab_pin.sym} 330 1060 0 1 {name=l_vdd_300_1060 lab=VDD}
N 300 1080 330 1080 {lab=VSS}
C {devices/lab_pin.sym} 330 1080 0 1 {name=l_vss_300_1080 lab=VSS}
N 300 1100 330 1100 {lab=VSWN}
C {devices/lab_pin.sym} 330 1100 0 1 {name=l_vswn_300_1100 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=Mbit2_out
W=0.42
L=0.35
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 940 620 970 {lab=OUT}
C {devices/lab_pin.sym} 620 940 0 0 {name=l_out_620_970 lab=OUT}
N 550 1000 580 1000 {lab=bit2_q}
C {devices/lab_pin.sym} 550 1000 0 0 {name=l_bit2_q_580_1000 lab=bit2_q}
N 620 1030 620 1060 {lab=bit2_tail}
C {devices/lab_pin.sym} 620 1060 0 0 {name=l_bit2_tail_620_1030 lab=bit2_tail}
N 620 1000 650 1000 {lab=VSS}
C {devices/lab_pin.sym} 650 1000 0 1 {name=l_vss_620_1000 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=Mbit2_dump
W=0.42
L=0.35
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 940 820 970 {lab=VDD}
C {devices/lab_pin.sym} 820 940 0 0 {name=l_vdd_820_970 lab=VDD}
N 750 1000 780 1000 {lab=bit2_q_bar}
C {devices/lab_pin.sym} 750 1000 0 0 {name=l_bit2_q_bar_780_1000 lab=bit2_q_bar}
N 820 1030 820 1060 {lab=bit2_tail}
C {devices/lab_pin.sym} 820 1060 0 0 {name=l_bit2_tail_820_1030 lab=bit2_tail}
N 820 1000 850 1000 {lab=VSS}
C {devices/lab_pin.sym} 850 1000 0 1 {name=l_vss_820_1000 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=Mbit2_cascode
W=1
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 940 1020 970 {lab=bit2_tail}
C {devices/lab_pin.sym} 1020 940 0 0 {name=l_bit2_tail_1020_970 lab=bit2_tail}
N 950 1000 980 1000 {lab=VCN}
C {devices/lab_pin.sym} 950 1000 0 0 {name=l_vcn_980_1000 lab=VCN}
N 1020 1030 1020 1060 {lab=bit2_drain}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l_bit2_drain_1020_1030 lab=bit2_drain}
N 1020 1000 1050 1000 {lab=VSS}
C {devices/lab_pin.sym} 1050 1000 0 1 {name=l_vss_1020_1000 lab=VSS}
C {unit_n.sym} 1300 1000 0 0 {name=xbit2_cell[3:0]}
N 1300 910 1300 940 {lab=bit2_drain}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l_bit2_drain_1300_940 lab=bit2_drain}
N 1210 1000 1240 1000 {lab=VBN}
C {devices/lab_pin.sym} 1210 1000 0 0 {name=l_vbn_1240_1000 lab=VBN}
N 1300 1060 1300 1090 {lab=VSS}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l_vss_1300_1060 lab=VSS}
C {flop_n.sym} 200 1300 0 0 {name=xbit3}
N 70 1320 100 1320 {lab=D[3]}
C {devices/lab_pin.sym} 70 1320 0 0 {name=l_d_3_100_1320 lab=D[3]}
N 70 1340 100 1340 {lab=clock}
C {devices/lab_pin.sym} 70 1340 0 0 {name=l_clock_100_1340 lab=clock}
N 70 1360 100 1360 {lab=clock_bar}
C {devices/lab_pin.sym} 70 1360 0 0 {name=l_clock_bar_100_1360 lab=clock_bar}
N 300 1320 330 1320 {lab=bit3_q}
C {devices/lab_pin.sym} 330 1320 0 1 {name=l_bit3_q_300_1320 lab=bit3_q}
N 300 1340 330 1340 {lab=bit3_q_bar}
C {devices/lab_pin.sym} 330 1340 0 1 {name=l_bit3_q_bar_300_1340 lab=bit3_q_bar}
N 300 1360 330 1360 {lab=VDD}
C {devices/lab_pin.sym} 330 1360 0 1 {name=l_vdd_300_1360 lab=VDD}
N 300 1380 330 1380 {lab=VSS}
C {devices/lab_pin.sym} 330 1380 0 1 {name=l_vss_300_1380 lab=VSS}
N 300 1400 330 1400 {lab=VSWN}
C {devices/lab_pin.sym} 330 1400 0 1 {name=l_vswn_300_1400 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=Mbit3_out
W=0.42
L=0.35
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 1240 620 1270 {lab=OUT}
C {devices/lab_pin.sym} 620 1240 0 0 {name=l_out_620_1270 lab=OUT}
N 550 1300 580 1300 {lab=bit3_q}
C {devices/lab_pin.sym} 550 1300 0 0 {name=l_bit3_q_580_1300 lab=bit3_q}
N 620 1330 620 1360 {lab=bit3_tail}
C {devices/lab_pin.sym} 620 1360 0 0 {name=l_bit3_tail_620_1330 lab=bit3_tail}
N 620 1300 650 1300 {lab=VSS}
C {devices/lab_pin.sym} 650 1300 0 1 {name=l_vss_620_1300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=Mbit3_dump
W=0.42
L=0.35
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 1240 820 1270 {lab=VDD}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l_vdd_820_1270 lab=VDD}
N 750 1300 780 1300 {lab=bit3_q_bar}
C {devices/lab_pin.sym} 750 1300 0 0 {name=l_bit3_q_bar_780_1300 lab=bit3_q_bar}
N 820 1330 820 1360 {lab=bit3_tail}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l_bit3_tail_820_1330 lab=bit3_tail}
N 820 1300 850 1300 {lab=VSS}
C {devices/lab_pin.sym} 850 1300 0 1 {name=l_vss_820_1300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=Mbit3_cascode
W=1
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 1240 1020 1270 {lab=bit3_tail}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l_bit3_tail_1020_1270 lab=bit3_tail}
N 950 1300 980 1300 {lab=VCN}
C {devices/lab_pin.sym} 950 1300 0 0 {name=l_vcn_980_1300 lab=VCN}
N 1020 1330 1020 1360 {lab=bit3_drain}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l_bit3_drain_1020_1330 lab=bit3_drain}
N 1020 1300 1050 1300 {lab=VSS}
C {devices/lab_pin.sym} 1050 1300 0 1 {name=l_vss_1020_1300 lab=VSS}
C {unit_n.sym} 1300 1300 0 0 {name=xbit3_cell[7:0]}
N 1300 1210 1300 1240 {lab=bit3_drain}
C {devices/lab_pin.sym} 1300 1210 0 0 {name=l_bit3_drain_1300_1240 lab=bit3_drain}
N 1210 1300 1240 1300 {lab=VBN}
C {devices/lab_pin.sym} 1210 1300 0 0 {name=l_vbn_1240_1300 lab=VBN}
N 1300 1360 1300 1390 {lab=VSS}
C {devices/lab_pin.sym} 1300 1390 0 0 {name=l_vss_1300_1360 lab=VSS}
C {flop_n.sym} 200 1600 0 0 {name=xbit4}
N 70 1620 100 1620 {lab=D[4]}
C {devices/lab_pin.sym} 70 1620 0 0 {name=l_d_4_100_1620 lab=D[4]}
N 70 1640 100 1640 {lab=clock}
C {devices/lab_pin.sym} 70 1640 0 0 {name=l_clock_100_1640 lab=clock}
N 70 1660 100 1660 {lab=clock_bar}
C {devices/lab_pin.sym} 70 1660 0 0 {name=l_clock_bar_100_1660 lab=clock_bar}
N 300 1620 330 1620 {lab=bit4_q}
C {devices/lab_pin.sym} 330 1620 0 1 {name=l_bit4_q_300_1620 lab=bit4_q}
N 300 1640 330 1640 {lab=bit4_q_bar}
C {devices/lab_pin.sym} 330 1640 0 1 {name=l_bit4_q_bar_300_1640 lab=bit4_q_bar}
N 300 1660 330 1660 {lab=VDD}
C {devices/lab_pin.sym} 330 1660 0 1 {name=l_vdd_300_1660 lab=VDD}
N 300 1680 330 1680 {lab=VSS}
C {devices/lab_pin.sym} 330 1680 0 1 {name=l_vss_300_1680 lab=VSS}
N 300 1700 330 1700 {lab=VSWN}
C {devices/lab_pin.sym} 330 1700 0 1 {name=l_vswn_300_1700 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=Mbit4_out
W=0.42
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 1540 620 1570 {lab=OUT}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l_out_620_1570 lab=OUT}
N 550 1600 580 1600 {lab=bit4_q}
C {devices/lab_pin.sym} 550 1600 0 0 {name=l_bit4_q_580_1600 lab=bit4_q}
N 620 1630 620 1660 {lab=bit4_tail}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l_bit4_tail_620_1630 lab=bit4_tail}
N 620 1600 650 1600 {lab=VSS}
C {devices/lab_pin.sym} 650 1600 0 1 {name=l_vss_620_1600 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=Mbit4_dump
W=0.42
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 1540 820 1570 {lab=VDD}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l_vdd_820_1570 lab=VDD}
N 750 1600 780 1600 {lab=bit4_q_bar}
C {devices/lab_pin.sym} 750 1600 0 0 {name=l_bit4_q_bar_780_1600 lab=bit4_q_bar}
N 820 1630 820 1660 {lab=bit4_tail}
C {devices/lab_pin.sym} 820 1660 0 0 {name=l_bit4_tail_820_1630 lab=bit4_tail}
N 820 1600 850 1600 {lab=VSS}
C {devices/lab_pin.sym} 850 1600 0 1 {name=l_vss_820_1600 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1600 0 0 {name=Mbit4_cascode
W=1
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 1540 1020 1570 {lab=bit4_tail}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l_bit4_tail_1020_1570 lab=bit4_tail}
N 950 1600 980 1600 {lab=VCN}
C {devices/lab_pin.sym} 950 1600 0 0 {name=l_vcn_980_1600 lab=VCN}
N 1020 1630 1020 1660 {lab=bit4_drain}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l_bit4_drain_1020_1630 lab=bit4_drain}
N 1020 1600 1050 1600 {lab=VSS}
C {devices/lab_pin.sym} 1050 1600 0 1 {name=l_vss_1020_1600 lab=VSS}
C {unit_n.sym} 1300 1600 0 0 {name=xbit4_cell[15:0]}
N 1300 1510 1300 1540 {lab=bit4_drain}
C {devices/lab_pin.sym} 1300 1510 0 0 {name=l_bit4_drain_1300_1540 lab=bit4_drain}
N 1210 1600 1240 1600 {lab=VBN}
C {devices/lab_pin.sym} 1210 1600 0 0 {name=l_vbn_1240_1600 lab=VBN}
N 1300 1660 1300 1690 {lab=VSS}
C {devices/lab_pin.sym} 1300 1690 0 0 {name=l_vss_1300_1660 lab=VSS}
C {flop_n.sym} 200 1900 0 0 {name=xsegment1}
N 70 1920 100 1920 {lab=segment1_d}
C {devices/lab_pin.sym} 70 1920 0 0 {name=l_segment1_d_100_1920 lab=segment1_d}
N 70 1940 100 1940 {lab=clock}
C {devices/lab_pin.sym} 70 1940 0 0 {name=l_clock_100_1940 lab=clock}
N 70 1960 100 1960 {lab=clock_bar}
C {devices/lab_pin.sym} 70 1960 0 0 {name=l_clock_bar_100_1960 lab=clock_bar}
N 300 1920 330 1920 {lab=segment1_q}
C {devices/lab_pin.sym} 330 1920 0 1 {name=l_segment1_q_300_1920 lab=segment1_q}
N 300 1940 330 1940 {lab=segment1_q_bar}
C {devices/lab_pin.sym} 330 1940 0 1 {name=l_segment1_q_bar_300_1940 lab=segment1_q_bar}
N 300 1960 330 1960 {lab=VDD}
C {devices/lab_pin.sym} 330 1960 0 1 {name=l_vdd_300_1960 lab=VDD}
N 300 1980 330 1980 {lab=VSS}
C {devices/lab_pin.sym} 330 1980 0 1 {name=l_vss_300_1980 lab=VSS}
N 300 2000 330 2000 {lab=VSWN}
C {devices/lab_pin.sym} 330 2000 0 1 {name=l_vswn_300_2000 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1900 0 0 {name=Msegment1_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 1840 620 1870 {lab=OUT}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l_out_620_1870 lab=OUT}
N 550 1900 580 1900 {lab=segment1_q}
C {devices/lab_pin.sym} 550 1900 0 0 {name=l_segment1_q_580_1900 lab=segment1_q}
N 620 1930 620 1960 {lab=segment1_tail}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l_segment1_tail_620_1930 lab=segment1_tail}
N 620 1900 650 1900 {lab=VSS}
C {devices/lab_pin.sym} 650 1900 0 1 {name=l_vss_620_1900 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1900 0 0 {name=Msegment1_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 1840 820 1870 {lab=VDD}
C {devices/lab_pin.sym} 820 1840 0 0 {name=l_vdd_820_1870 lab=VDD}
N 750 1900 780 1900 {lab=segment1_q_bar}
C {devices/lab_pin.sym} 750 1900 0 0 {name=l_segment1_q_bar_780_1900 lab=segment1_q_bar}
N 820 1930 820 1960 {lab=segment1_tail}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l_segment1_tail_820_1930 lab=segment1_tail}
N 820 1900 850 1900 {lab=VSS}
C {devices/lab_pin.sym} 850 1900 0 1 {name=l_vss_820_1900 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1900 0 0 {name=Msegment1_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 1840 1020 1870 {lab=segment1_tail}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l_segment1_tail_1020_1870 lab=segment1_tail}
N 950 1900 980 1900 {lab=VCN}
C {devices/lab_pin.sym} 950 1900 0 0 {name=l_vcn_980_1900 lab=VCN}
N 1020 1930 1020 1960 {lab=segment1_drain}
C {devices/lab_pin.sym} 1020 1960 0 0 {name=l_segment1_drain_1020_1930 lab=segment1_drain}
N 1020 1900 1050 1900 {lab=VSS}
C {devices/lab_pin.sym} 1050 1900 0 1 {name=l_vss_1020_1900 lab=VSS}
C {unit_n.sym} 1300 1900 0 0 {name=xsegment1_cell[31:0]}
N 1300 1810 1300 1840 {lab=segment1_drain}
C {devices/lab_pin.sym} 1300 1810 0 0 {name=l_segment1_drain_1300_1840 lab=segment1_drain}
N 1210 1900 1240 1900 {lab=VBN}
C {devices/lab_pin.sym} 1210 1900 0 0 {name=l_vbn_1240_1900 lab=VBN}
N 1300 1960 1300 1990 {lab=VSS}
C {devices/lab_pin.sym} 1300 1990 0 0 {name=l_vss_1300_1960 lab=VSS}
C {flop_n.sym} 200 2200 0 0 {name=xsegment2}
N 70 2220 100 2220 {lab=segment2_d}
C {devices/lab_pin.sym} 70 2220 0 0 {name=l_segment2_d_100_2220 lab=segment2_d}
N 70 2240 100 2240 {lab=clock}
C {devices/lab_pin.sym} 70 2240 0 0 {name=l_clock_100_2240 lab=clock}
N 70 2260 100 2260 {lab=clock_bar}
C {devices/lab_pin.sym} 70 2260 0 0 {name=l_clock_bar_100_2260 lab=clock_bar}
N 300 2220 330 2220 {lab=segment2_q}
C {devices/lab_pin.sym} 330 2220 0 1 {name=l_segment2_q_300_2220 lab=segment2_q}
N 300 2240 330 2240 {lab=segment2_q_bar}
C {devices/lab_pin.sym} 330 2240 0 1 {name=l_segment2_q_bar_300_2240 lab=segment2_q_bar}
N 300 2260 330 2260 {lab=VDD}
C {devices/lab_pin.sym} 330 2260 0 1 {name=l_vdd_300_2260 lab=VDD}
N 300 2280 330 2280 {lab=VSS}
C {devices/lab_pin.sym} 330 2280 0 1 {name=l_vss_300_2280 lab=VSS}
N 300 2300 330 2300 {lab=VSWN}
C {devices/lab_pin.sym} 330 2300 0 1 {name=l_vswn_300_2300 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2200 0 0 {name=Msegment2_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 2140 620 2170 {lab=OUT}
C {devices/lab_pin.sym} 620 2140 0 0 {name=l_out_620_2170 lab=OUT}
N 550 2200 580 2200 {lab=segment2_q}
C {devices/lab_pin.sym} 550 2200 0 0 {name=l_segment2_q_580_2200 lab=segment2_q}
N 620 2230 620 2260 {lab=segment2_tail}
C {devices/lab_pin.sym} 620 2260 0 0 {name=l_segment2_tail_620_2230 lab=segment2_tail}
N 620 2200 650 2200 {lab=VSS}
C {devices/lab_pin.sym} 650 2200 0 1 {name=l_vss_620_2200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=Msegment2_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 2140 820 2170 {lab=VDD}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l_vdd_820_2170 lab=VDD}
N 750 2200 780 2200 {lab=segment2_q_bar}
C {devices/lab_pin.sym} 750 2200 0 0 {name=l_segment2_q_bar_780_2200 lab=segment2_q_bar}
N 820 2230 820 2260 {lab=segment2_tail}
C {devices/lab_pin.sym} 820 2260 0 0 {name=l_segment2_tail_820_2230 lab=segment2_tail}
N 820 2200 850 2200 {lab=VSS}
C {devices/lab_pin.sym} 850 2200 0 1 {name=l_vss_820_2200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2200 0 0 {name=Msegment2_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 2140 1020 2170 {lab=segment2_tail}
C {devices/lab_pin.sym} 1020 2140 0 0 {name=l_segment2_tail_1020_2170 lab=segment2_tail}
N 950 2200 980 2200 {lab=VCN}
C {devices/lab_pin.sym} 950 2200 0 0 {name=l_vcn_980_2200 lab=VCN}
N 1020 2230 1020 2260 {lab=segment2_drain}
C {devices/lab_pin.sym} 1020 2260 0 0 {name=l_segment2_drain_1020_2230 lab=segment2_drain}
N 1020 2200 1050 2200 {lab=VSS}
C {devices/lab_pin.sym} 1050 2200 0 1 {name=l_vss_1020_2200 lab=VSS}
C {unit_n.sym} 1300 2200 0 0 {name=xsegment2_cell[31:0]}
N 1300 2110 1300 2140 {lab=segment2_drain}
C {devices/lab_pin.sym} 1300 2110 0 0 {name=l_segment2_drain_1300_2140 lab=segment2_drain}
N 1210 2200 1240 2200 {lab=VBN}
C {devices/lab_pin.sym} 1210 2200 0 0 {name=l_vbn_1240_2200 lab=VBN}
N 1300 2260 1300 2290 {lab=VSS}
C {devices/lab_pin.sym} 1300 2290 0 0 {name=l_vss_1300_2260 lab=VSS}
C {flop_n.sym} 200 2500 0 0 {name=xsegment3}
N 70 2520 100 2520 {lab=segment3_d}
C {devices/lab_pin.sym} 70 2520 0 0 {name=l_segment3_d_100_2520 lab=segment3_d}
N 70 2540 100 2540 {lab=clock}
C {devices/lab_pin.sym} 70 2540 0 0 {name=l_clock_100_2540 lab=clock}
N 70 2560 100 2560 {lab=clock_bar}
C {devices/lab_pin.sym} 70 2560 0 0 {name=l_clock_bar_100_2560 lab=clock_bar}
N 300 2520 330 2520 {lab=segment3_q}
C {devices/lab_pin.sym} 330 2520 0 1 {name=l_segment3_q_300_2520 lab=segment3_q}
N 300 2540 330 2540 {lab=segment3_q_bar}
C {devices/lab_pin.sym} 330 2540 0 1 {name=l_segment3_q_bar_300_2540 lab=segment3_q_bar}
N 300 2560 330 2560 {lab=VDD}
C {devices/lab_pin.sym} 330 2560 0 1 {name=l_vdd_300_2560 lab=VDD}
N 300 2580 330 2580 {lab=VSS}
C {devices/lab_pin.sym} 330 2580 0 1 {name=l_vss_300_2580 lab=VSS}
N 300 2600 330 2600 {lab=VSWN}
C {devices/lab_pin.sym} 330 2600 0 1 {name=l_vswn_300_2600 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2500 0 0 {name=Msegment3_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 2440 620 2470 {lab=OUT}
C {devices/lab_pin.sym} 620 2440 0 0 {name=l_out_620_2470 lab=OUT}
N 550 2500 580 2500 {lab=segment3_q}
C {devices/lab_pin.sym} 550 2500 0 0 {name=l_segment3_q_580_2500 lab=segment3_q}
N 620 2530 620 2560 {lab=segment3_tail}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l_segment3_tail_620_2530 lab=segment3_tail}
N 620 2500 650 2500 {lab=VSS}
C {devices/lab_pin.sym} 650 2500 0 1 {name=l_vss_620_2500 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2500 0 0 {name=Msegment3_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 2440 820 2470 {lab=VDD}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l_vdd_820_2470 lab=VDD}
N 750 2500 780 2500 {lab=segment3_q_bar}
C {devices/lab_pin.sym} 750 2500 0 0 {name=l_segment3_q_bar_780_2500 lab=segment3_q_bar}
N 820 2530 820 2560 {lab=segment3_tail}
C {devices/lab_pin.sym} 820 2560 0 0 {name=l_segment3_tail_820_2530 lab=segment3_tail}
N 820 2500 850 2500 {lab=VSS}
C {devices/lab_pin.sym} 850 2500 0 1 {name=l_vss_820_2500 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2500 0 0 {name=Msegment3_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 2440 1020 2470 {lab=segment3_tail}
C {devices/lab_pin.sym} 1020 2440 0 0 {name=l_segment3_tail_1020_2470 lab=segment3_tail}
N 950 2500 980 2500 {lab=VCN}
C {devices/lab_pin.sym} 950 2500 0 0 {name=l_vcn_980_2500 lab=VCN}
N 1020 2530 1020 2560 {lab=segment3_drain}
C {devices/lab_pin.sym} 1020 2560 0 0 {name=l_segment3_drain_1020_2530 lab=segment3_drain}
N 1020 2500 1050 2500 {lab=VSS}
C {devices/lab_pin.sym} 1050 2500 0 1 {name=l_vss_1020_2500 lab=VSS}
C {unit_n.sym} 1300 2500 0 0 {name=xsegment3_cell[31:0]}
N 1300 2410 1300 2440 {lab=segment3_drain}
C {devices/lab_pin.sym} 1300 2410 0 0 {name=l_segment3_drain_1300_2440 lab=segment3_drain}
N 1210 2500 1240 2500 {lab=VBN}
C {devices/lab_pin.sym} 1210 2500 0 0 {name=l_vbn_1240_2500 lab=VBN}
N 1300 2560 1300 2590 {lab=VSS}
C {devices/lab_pin.sym} 1300 2590 0 0 {name=l_vss_1300_2560 lab=VSS}
C {flop_n.sym} 200 2800 0 0 {name=xsegment4}
N 70 2820 100 2820 {lab=segment4_d}
C {devices/lab_pin.sym} 70 2820 0 0 {name=l_segment4_d_100_2820 lab=segment4_d}
N 70 2840 100 2840 {lab=clock}
C {devices/lab_pin.sym} 70 2840 0 0 {name=l_clock_100_2840 lab=clock}
N 70 2860 100 2860 {lab=clock_bar}
C {devices/lab_pin.sym} 70 2860 0 0 {name=l_clock_bar_100_2860 lab=clock_bar}
N 300 2820 330 2820 {lab=segment4_q}
C {devices/lab_pin.sym} 330 2820 0 1 {name=l_segment4_q_300_2820 lab=segment4_q}
N 300 2840 330 2840 {lab=segment4_q_bar}
C {devices/lab_pin.sym} 330 2840 0 1 {name=l_segment4_q_bar_300_2840 lab=segment4_q_bar}
N 300 2860 330 2860 {lab=VDD}
C {devices/lab_pin.sym} 330 2860 0 1 {name=l_vdd_300_2860 lab=VDD}
N 300 2880 330 2880 {lab=VSS}
C {devices/lab_pin.sym} 330 2880 0 1 {name=l_vss_300_2880 lab=VSS}
N 300 2900 330 2900 {lab=VSWN}
C {devices/lab_pin.sym} 330 2900 0 1 {name=l_vswn_300_2900 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2800 0 0 {name=Msegment4_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 2740 620 2770 {lab=OUT}
C {devices/lab_pin.sym} 620 2740 0 0 {name=l_out_620_2770 lab=OUT}
N 550 2800 580 2800 {lab=segment4_q}
C {devices/lab_pin.sym} 550 2800 0 0 {name=l_segment4_q_580_2800 lab=segment4_q}
N 620 2830 620 2860 {lab=segment4_tail}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l_segment4_tail_620_2830 lab=segment4_tail}
N 620 2800 650 2800 {lab=VSS}
C {devices/lab_pin.sym} 650 2800 0 1 {name=l_vss_620_2800 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2800 0 0 {name=Msegment4_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 2740 820 2770 {lab=VDD}
C {devices/lab_pin.sym} 820 2740 0 0 {name=l_vdd_820_2770 lab=VDD}
N 750 2800 780 2800 {lab=segment4_q_bar}
C {devices/lab_pin.sym} 750 2800 0 0 {name=l_segment4_q_bar_780_2800 lab=segment4_q_bar}
N 820 2830 820 2860 {lab=segment4_tail}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l_segment4_tail_820_2830 lab=segment4_tail}
N 820 2800 850 2800 {lab=VSS}
C {devices/lab_pin.sym} 850 2800 0 1 {name=l_vss_820_2800 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2800 0 0 {name=Msegment4_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 2740 1020 2770 {lab=segment4_tail}
C {devices/lab_pin.sym} 1020 2740 0 0 {name=l_segment4_tail_1020_2770 lab=segment4_tail}
N 950 2800 980 2800 {lab=VCN}
C {devices/lab_pin.sym} 950 2800 0 0 {name=l_vcn_980_2800 lab=VCN}
N 1020 2830 1020 2860 {lab=segment4_drain}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l_segment4_drain_1020_2830 lab=segment4_drain}
N 1020 2800 1050 2800 {lab=VSS}
C {devices/lab_pin.sym} 1050 2800 0 1 {name=l_vss_1020_2800 lab=VSS}
C {unit_n.sym} 1300 2800 0 0 {name=xsegment4_cell[31:0]}
N 1300 2710 1300 2740 {lab=segment4_drain}
C {devices/lab_pin.sym} 1300 2710 0 0 {name=l_segment4_drain_1300_2740 lab=segment4_drain}
N 1210 2800 1240 2800 {lab=VBN}
C {devices/lab_pin.sym} 1210 2800 0 0 {name=l_vbn_1240_2800 lab=VBN}
N 1300 2860 1300 2890 {lab=VSS}
C {devices/lab_pin.sym} 1300 2890 0 0 {name=l_vss_1300_2860 lab=VSS}
C {flop_n.sym} 200 3100 0 0 {name=xsegment5}
N 70 3120 100 3120 {lab=segment5_d}
C {devices/lab_pin.sym} 70 3120 0 0 {name=l_segment5_d_100_3120 lab=segment5_d}
N 70 3140 100 3140 {lab=clock}
C {devices/lab_pin.sym} 70 3140 0 0 {name=l_clock_100_3140 lab=clock}
N 70 3160 100 3160 {lab=clock_bar}
C {devices/lab_pin.sym} 70 3160 0 0 {name=l_clock_bar_100_3160 lab=clock_bar}
N 300 3120 330 3120 {lab=segment5_q}
C {devices/lab_pin.sym} 330 3120 0 1 {name=l_segment5_q_300_3120 lab=segment5_q}
N 300 3140 330 3140 {lab=segment5_q_bar}
C {devices/lab_pin.sym} 330 3140 0 1 {name=l_segment5_q_bar_300_3140 lab=segment5_q_bar}
N 300 3160 330 3160 {lab=VDD}
C {devices/lab_pin.sym} 330 3160 0 1 {name=l_vdd_300_3160 lab=VDD}
N 300 3180 330 3180 {lab=VSS}
C {devices/lab_pin.sym} 330 3180 0 1 {name=l_vss_300_3180 lab=VSS}
N 300 3200 330 3200 {lab=VSWN}
C {devices/lab_pin.sym} 330 3200 0 1 {name=l_vswn_300_3200 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3100 0 0 {name=Msegment5_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 3040 620 3070 {lab=OUT}
C {devices/lab_pin.sym} 620 3040 0 0 {name=l_out_620_3070 lab=OUT}
N 550 3100 580 3100 {lab=segment5_q}
C {devices/lab_pin.sym} 550 3100 0 0 {name=l_segment5_q_580_3100 lab=segment5_q}
N 620 3130 620 3160 {lab=segment5_tail}
C {devices/lab_pin.sym} 620 3160 0 0 {name=l_segment5_tail_620_3130 lab=segment5_tail}
N 620 3100 650 3100 {lab=VSS}
C {devices/lab_pin.sym} 650 3100 0 1 {name=l_vss_620_3100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3100 0 0 {name=Msegment5_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 3040 820 3070 {lab=VDD}
C {devices/lab_pin.sym} 820 3040 0 0 {name=l_vdd_820_3070 lab=VDD}
N 750 3100 780 3100 {lab=segment5_q_bar}
C {devices/lab_pin.sym} 750 3100 0 0 {name=l_segment5_q_bar_780_3100 lab=segment5_q_bar}
N 820 3130 820 3160 {lab=segment5_tail}
C {devices/lab_pin.sym} 820 3160 0 0 {name=l_segment5_tail_820_3130 lab=segment5_tail}
N 820 3100 850 3100 {lab=VSS}
C {devices/lab_pin.sym} 850 3100 0 1 {name=l_vss_820_3100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3100 0 0 {name=Msegment5_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 3040 1020 3070 {lab=segment5_tail}
C {devices/lab_pin.sym} 1020 3040 0 0 {name=l_segment5_tail_1020_3070 lab=segment5_tail}
N 950 3100 980 3100 {lab=VCN}
C {devices/lab_pin.sym} 950 3100 0 0 {name=l_vcn_980_3100 lab=VCN}
N 1020 3130 1020 3160 {lab=segment5_drain}
C {devices/lab_pin.sym} 1020 3160 0 0 {name=l_segment5_drain_1020_3130 lab=segment5_drain}
N 1020 3100 1050 3100 {lab=VSS}
C {devices/lab_pin.sym} 1050 3100 0 1 {name=l_vss_1020_3100 lab=VSS}
C {unit_n.sym} 1300 3100 0 0 {name=xsegment5_cell[31:0]}
N 1300 3010 1300 3040 {lab=segment5_drain}
C {devices/lab_pin.sym} 1300 3010 0 0 {name=l_segment5_drain_1300_3040 lab=segment5_drain}
N 1210 3100 1240 3100 {lab=VBN}
C {devices/lab_pin.sym} 1210 3100 0 0 {name=l_vbn_1240_3100 lab=VBN}
N 1300 3160 1300 3190 {lab=VSS}
C {devices/lab_pin.sym} 1300 3190 0 0 {name=l_vss_1300_3160 lab=VSS}
C {flop_n.sym} 200 3400 0 0 {name=xsegment6}
N 70 3420 100 3420 {lab=segment6_d}
C {devices/lab_pin.sym} 70 3420 0 0 {name=l_segment6_d_100_3420 lab=segment6_d}
N 70 3440 100 3440 {lab=clock}
C {devices/lab_pin.sym} 70 3440 0 0 {name=l_clock_100_3440 lab=clock}
N 70 3460 100 3460 {lab=clock_bar}
C {devices/lab_pin.sym} 70 3460 0 0 {name=l_clock_bar_100_3460 lab=clock_bar}
N 300 3420 330 3420 {lab=segment6_q}
C {devices/lab_pin.sym} 330 3420 0 1 {name=l_segment6_q_300_3420 lab=segment6_q}
N 300 3440 330 3440 {lab=segment6_q_bar}
C {devices/lab_pin.sym} 330 3440 0 1 {name=l_segment6_q_bar_300_3440 lab=segment6_q_bar}
N 300 3460 330 3460 {lab=VDD}
C {devices/lab_pin.sym} 330 3460 0 1 {name=l_vdd_300_3460 lab=VDD}
N 300 3480 330 3480 {lab=VSS}
C {devices/lab_pin.sym} 330 3480 0 1 {name=l_vss_300_3480 lab=VSS}
N 300 3500 330 3500 {lab=VSWN}
C {devices/lab_pin.sym} 330 3500 0 1 {name=l_vswn_300_3500 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3400 0 0 {name=Msegment6_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 3340 620 3370 {lab=OUT}
C {devices/lab_pin.sym} 620 3340 0 0 {name=l_out_620_3370 lab=OUT}
N 550 3400 580 3400 {lab=segment6_q}
C {devices/lab_pin.sym} 550 3400 0 0 {name=l_segment6_q_580_3400 lab=segment6_q}
N 620 3430 620 3460 {lab=segment6_tail}
C {devices/lab_pin.sym} 620 3460 0 0 {name=l_segment6_tail_620_3430 lab=segment6_tail}
N 620 3400 650 3400 {lab=VSS}
C {devices/lab_pin.sym} 650 3400 0 1 {name=l_vss_620_3400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3400 0 0 {name=Msegment6_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 3340 820 3370 {lab=VDD}
C {devices/lab_pin.sym} 820 3340 0 0 {name=l_vdd_820_3370 lab=VDD}
N 750 3400 780 3400 {lab=segment6_q_bar}
C {devices/lab_pin.sym} 750 3400 0 0 {name=l_segment6_q_bar_780_3400 lab=segment6_q_bar}
N 820 3430 820 3460 {lab=segment6_tail}
C {devices/lab_pin.sym} 820 3460 0 0 {name=l_segment6_tail_820_3430 lab=segment6_tail}
N 820 3400 850 3400 {lab=VSS}
C {devices/lab_pin.sym} 850 3400 0 1 {name=l_vss_820_3400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3400 0 0 {name=Msegment6_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 3340 1020 3370 {lab=segment6_tail}
C {devices/lab_pin.sym} 1020 3340 0 0 {name=l_segment6_tail_1020_3370 lab=segment6_tail}
N 950 3400 980 3400 {lab=VCN}
C {devices/lab_pin.sym} 950 3400 0 0 {name=l_vcn_980_3400 lab=VCN}
N 1020 3430 1020 3460 {lab=segment6_drain}
C {devices/lab_pin.sym} 1020 3460 0 0 {name=l_segment6_drain_1020_3430 lab=segment6_drain}
N 1020 3400 1050 3400 {lab=VSS}
C {devices/lab_pin.sym} 1050 3400 0 1 {name=l_vss_1020_3400 lab=VSS}
C {unit_n.sym} 1300 3400 0 0 {name=xsegment6_cell[31:0]}
N 1300 3310 1300 3340 {lab=segment6_drain}
C {devices/lab_pin.sym} 1300 3310 0 0 {name=l_segment6_drain_1300_3340 lab=segment6_drain}
N 1210 3400 1240 3400 {lab=VBN}
C {devices/lab_pin.sym} 1210 3400 0 0 {name=l_vbn_1240_3400 lab=VBN}
N 1300 3460 1300 3490 {lab=VSS}
C {devices/lab_pin.sym} 1300 3490 0 0 {name=l_vss_1300_3460 lab=VSS}
C {flop_n.sym} 200 3700 0 0 {name=xsegment7}
N 70 3720 100 3720 {lab=segment7_d}
C {devices/lab_pin.sym} 70 3720 0 0 {name=l_segment7_d_100_3720 lab=segment7_d}
N 70 3740 100 3740 {lab=clock}
C {devices/lab_pin.sym} 70 3740 0 0 {name=l_clock_100_3740 lab=clock}
N 70 3760 100 3760 {lab=clock_bar}
C {devices/lab_pin.sym} 70 3760 0 0 {name=l_clock_bar_100_3760 lab=clock_bar}
N 300 3720 330 3720 {lab=segment7_q}
C {devices/lab_pin.sym} 330 3720 0 1 {name=l_segment7_q_300_3720 lab=segment7_q}
N 300 3740 330 3740 {lab=segment7_q_bar}
C {devices/lab_pin.sym} 330 3740 0 1 {name=l_segment7_q_bar_300_3740 lab=segment7_q_bar}
N 300 3760 330 3760 {lab=VDD}
C {devices/lab_pin.sym} 330 3760 0 1 {name=l_vdd_300_3760 lab=VDD}
N 300 3780 330 3780 {lab=VSS}
C {devices/lab_pin.sym} 330 3780 0 1 {name=l_vss_300_3780 lab=VSS}
N 300 3800 330 3800 {lab=VSWN}
C {devices/lab_pin.sym} 330 3800 0 1 {name=l_vswn_300_3800 lab=VSWN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3700 0 0 {name=Msegment7_out
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 3640 620 3670 {lab=OUT}
C {devices/lab_pin.sym} 620 3640 0 0 {name=l_out_620_3670 lab=OUT}
N 550 3700 580 3700 {lab=segment7_q}
C {devices/lab_pin.sym} 550 3700 0 0 {name=l_segment7_q_580_3700 lab=segment7_q}
N 620 3730 620 3760 {lab=segment7_tail}
C {devices/lab_pin.sym} 620 3760 0 0 {name=l_segment7_tail_620_3730 lab=segment7_tail}
N 620 3700 650 3700 {lab=VSS}
C {devices/lab_pin.sym} 650 3700 0 1 {name=l_vss_620_3700 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3700 0 0 {name=Msegment7_dump
W=0.42
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 3640 820 3670 {lab=VDD}
C {devices/lab_pin.sym} 820 3640 0 0 {name=l_vdd_820_3670 lab=VDD}
N 750 3700 780 3700 {lab=segment7_q_bar}
C {devices/lab_pin.sym} 750 3700 0 0 {name=l_segment7_q_bar_780_3700 lab=segment7_q_bar}
N 820 3730 820 3760 {lab=segment7_tail}
C {devices/lab_pin.sym} 820 3760 0 0 {name=l_segment7_tail_820_3730 lab=segment7_tail}
N 820 3700 850 3700 {lab=VSS}
C {devices/lab_pin.sym} 850 3700 0 1 {name=l_vss_820_3700 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3700 0 0 {name=Msegment7_cascode
W=1
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 3640 1020 3670 {lab=segment7_tail}
C {devices/lab_pin.sym} 1020 3640 0 0 {name=l_segment7_tail_1020_3670 lab=segment7_tail}
N 950 3700 980 3700 {lab=VCN}
C {devices/lab_pin.sym} 950 3700 0 0 {name=l_vcn_980_3700 lab=VCN}
N 1020 3730 1020 3760 {lab=segment7_drain}
C {devices/lab_pin.sym} 1020 3760 0 0 {name=l_segment7_drain_1020_3730 lab=segment7_drain}
N 1020 3700 1050 3700 {lab=VSS}
C {devices/lab_pin.sym} 1050 3700 0 1 {name=l_vss_1020_3700 lab=VSS}
C {unit_n.sym} 1300 3700 0 0 {name=xsegment7_cell[31:0]}
N 1300 3610 1300 3640 {lab=segment7_drain}
C {devices/lab_pin.sym} 1300 3610 0 0 {name=l_segment7_drain_1300_3640 lab=segment7_drain}
N 1210 3700 1240 3700 {lab=VBN}
C {devices/lab_pin.sym} 1210 3700 0 0 {name=l_vbn_1240_3700 lab=VBN}
N 1300 3760 1300 3790 {lab=VSS}
C {devices/lab_pin.sym} 1300 3790 0 0 {name=l_vss_1300_3760 lab=VSS}
