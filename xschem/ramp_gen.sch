v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file.} -200 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=CK0}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=CK1}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=CK2}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=CK3}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=D0[7:0]}
C {devices/ipin.sym} -200 240 0 0 {name=p9 lab=D1[7:0]}
C {devices/ipin.sym} -200 270 0 0 {name=p10 lab=D2[7:0]}
C {devices/ipin.sym} -200 300 0 0 {name=p11 lab=D3[7:0]}
C {devices/opin.sym} -200 330 0 1 {name=p12 lab=OUT}
C {bias.sym} 200 0 0 0 {name=xbias}
N 300 20 330 20 {lab=VDD}
C {devices/lab_pin.sym} 330 20 0 1 {name=l_vdd_300_20 lab=VDD}
N 300 40 330 40 {lab=VSS}
C {devices/lab_pin.sym} 330 40 0 1 {name=l_vss_300_40 lab=VSS}
N 70 20 100 20 {lab=VREF}
C {devices/lab_pin.sym} 70 20 0 0 {name=l_vref_100_20 lab=VREF}
N 300 60 330 60 {lab=vbn}
C {devices/lab_pin.sym} 330 60 0 1 {name=l_vbn_300_60 lab=vbn}
N 300 80 330 80 {lab=vbp}
C {devices/lab_pin.sym} 330 80 0 1 {name=l_vbp_300_80 lab=vbp}
N 300 100 330 100 {lab=vswn}
C {devices/lab_pin.sym} 330 100 0 1 {name=l_vswn_300_100 lab=vswn}
N 300 120 330 120 {lab=vswp}
C {devices/lab_pin.sym} 330 120 0 1 {name=l_vswp_300_120 lab=vswp}
N 300 140 330 140 {lab=vcn}
C {devices/lab_pin.sym} 330 140 0 1 {name=l_vcn_300_140 lab=vcn}
C {dac_unit.sym} 200 400 0 0 {name=xunit0}
N 300 420 330 420 {lab=VDD}
C {devices/lab_pin.sym} 330 420 0 1 {name=l_vdd_300_420 lab=VDD}
N 300 440 330 440 {lab=VSS}
C {devices/lab_pin.sym} 330 440 0 1 {name=l_vss_300_440 lab=VSS}
N 70 420 100 420 {lab=vbn}
C {devices/lab_pin.sym} 70 420 0 0 {name=l_vbn_100_420 lab=vbn}
N 70 440 100 440 {lab=vbp}
C {devices/lab_pin.sym} 70 440 0 0 {name=l_vbp_100_440 lab=vbp}
N 300 460 330 460 {lab=vswn}
C {devices/lab_pin.sym} 330 460 0 1 {name=l_vswn_300_460 lab=vswn}
N 300 480 330 480 {lab=vswp}
C {devices/lab_pin.sym} 330 480 0 1 {name=l_vswp_300_480 lab=vswp}
N 70 460 100 460 {lab=vcn}
C {devices/lab_pin.sym} 70 460 0 0 {name=l_vcn_100_460 lab=vcn}
N 70 480 100 480 {lab=CK0}
C {devices/lab_pin.sym} 70 480 0 0 {name=l_ck0_100_480 lab=CK0}
N 70 500 100 500 {lab=D0[7:0]}
C {devices/lab_pin.sym} 70 500 0 0 {name=l_d0_7_0_100_500 lab=D0[7:0]}
N 300 500 330 500 {lab=OUT}
C {devices/lab_pin.sym} 330 500 0 1 {name=l_out_300_500 lab=OUT}
C {dac_unit.sym} 600 400 0 0 {name=xunit1}
N 700 420 730 420 {lab=VDD}
C {devices/lab_pin.sym} 730 420 0 1 {name=l_vdd_700_420 lab=VDD}
N 700 440 730 440 {lab=VSS}
C {devices/lab_pin.sym} 730 440 0 1 {name=l_vss_700_440 lab=VSS}
N 470 420 500 420 {lab=vbn}
C {devices/lab_pin.sym} 470 420 0 0 {name=l_vbn_500_420 lab=vbn}
N 470 440 500 440 {lab=vbp}
C {devices/lab_pin.sym} 470 440 0 0 {name=l_vbp_500_440 lab=vbp}
N 700 460 730 460 {lab=vswn}
C {devices/lab_pin.sym} 730 460 0 1 {name=l_vswn_700_460 lab=vswn}
N 700 480 730 480 {lab=vswp}
C {devices/lab_pin.sym} 730 480 0 1 {name=l_vswp_700_480 lab=vswp}
N 470 460 500 460 {lab=vcn}
C {devices/lab_pin.sym} 470 460 0 0 {name=l_vcn_500_460 lab=vcn}
N 470 480 500 480 {lab=CK1}
C {devices/lab_pin.sym} 470 480 0 0 {name=l_ck1_500_480 lab=CK1}
N 470 500 500 500 {lab=D1[7:0]}
C {devices/lab_pin.sym} 470 500 0 0 {name=l_d1_7_0_500_500 lab=D1[7:0]}
N 700 500 730 500 {lab=OUT}
C {devices/lab_pin.sym} 730 500 0 1 {name=l_out_700_500 lab=OUT}
C {dac_unit.sym} 1000 400 0 0 {name=xunit2}
N 1100 420 1130 420 {lab=VDD}
C {devices/lab_pin.sym} 1130 420 0 1 {name=l_vdd_1100_420 lab=VDD}
N 1100 440 1130 440 {lab=VSS}
C {devices/lab_pin.sym} 1130 440 0 1 {name=l_vss_1100_440 lab=VSS}
N 870 420 900 420 {lab=vbn}
C {devices/lab_pin.sym} 870 420 0 0 {name=l_vbn_900_420 lab=vbn}
N 870 440 900 440 {lab=vbp}
C {devices/lab_pin.sym} 870 440 0 0 {name=l_vbp_900_440 lab=vbp}
N 1100 460 1130 460 {lab=vswn}
C {devices/lab_pin.sym} 1130 460 0 1 {name=l_vswn_1100_460 lab=vswn}
N 1100 480 1130 480 {lab=vswp}
C {devices/lab_pin.sym} 1130 480 0 1 {name=l_vswp_1100_480 lab=vswp}
N 870 460 900 460 {lab=vcn}
C {devices/lab_pin.sym} 870 460 0 0 {name=l_vcn_900_460 lab=vcn}
N 870 480 900 480 {lab=CK2}
C {devices/lab_pin.sym} 870 480 0 0 {name=l_ck2_900_480 lab=CK2}
N 870 500 900 500 {lab=D2[7:0]}
C {devices/lab_pin.sym} 870 500 0 0 {name=l_d2_7_0_900_500 lab=D2[7:0]}
N 1100 500 1130 500 {lab=OUT}
C {devices/lab_pin.sym} 1130 500 0 1 {name=l_out_1100_500 lab=OUT}
C {dac_unit.sym} 1400 400 0 0 {name=xunit3}
N 1500 420 1530 420 {lab=VDD}
C {devices/lab_pin.sym} 1530 420 0 1 {name=l_vdd_1500_420 lab=VDD}
N 1500 440 1530 440 {lab=VSS}
C {devices/lab_pin.sym} 1530 440 0 1 {name=l_vss_1500_440 lab=VSS}
N 1270 420 1300 420 {lab=vbn}
C {devices/lab_pin.sym} 1270 420 0 0 {name=l_vbn_1300_420 lab=vbn}
N 1270 440 1300 440 {lab=vbp}
C {devices/lab_pin.sym} 1270 440 0 0 {name=l_vbp_1300_440 lab=vbp}
N 1500 460 1530 460 {lab=vswn}
C {devices/lab_pin.sym} 1530 460 0 1 {name=l_vswn_1500_460 lab=vswn}
N 1500 480 1530 480 {lab=vswp}
C {devices/lab_pin.sym} 1530 480 0 1 {name=l_vswp_1500_480 lab=vswp}
N 1270 460 1300 460 {lab=vcn}
C {devices/lab_pin.sym} 1270 460 0 0 {name=l_vcn_1300_460 lab=vcn}
N 1270 480 1300 480 {lab=CK3}
C {devices/lab_pin.sym} 1270 480 0 0 {name=l_ck3_1300_480 lab=CK3}
N 1270 500 1300 500 {lab=D3[7:0]}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l_d3_7_0_1300_500 lab=D3[7:0]}
N 1500 500 1530 500 {lab=OUT}
C {devices/lab_pin.sym} 1530 500 0 1 {name=l_out_1500_500 lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=Rtop_0
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 200 740 200 770 {lab=VDD}
C {devices/lab_pin.sym} 200 740 0 0 {name=l_vdd_200_770 lab=VDD}
N 200 830 200 860 {lab=top1}
C {devices/lab_pin.sym} 200 860 0 0 {name=l_top1_200_830 lab=top1}
N 150 800 180 800 {lab=VSS}
C {devices/lab_pin.sym} 150 800 0 0 {name=l_vss_180_800 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rtop_1
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 400 740 400 770 {lab=top1}
C {devices/lab_pin.sym} 400 740 0 0 {name=l_top1_400_770 lab=top1}
N 400 830 400 860 {lab=OUT}
C {devices/lab_pin.sym} 400 860 0 0 {name=l_out_400_830 lab=OUT}
N 350 800 380 800 {lab=VSS}
C {devices/lab_pin.sym} 350 800 0 0 {name=l_vss_380_800 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rbottom_0
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 200 940 200 970 {lab=OUT}
C {devices/lab_pin.sym} 200 940 0 0 {name=l_out_200_970 lab=OUT}
N 200 1030 200 1060 {lab=bottom1}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l_bottom1_200_1030 lab=bottom1}
N 150 1000 180 1000 {lab=VSS}
C {devices/lab_pin.sym} 150 1000 0 0 {name=l_vss_180_1000 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=Rbottom_1
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 400 940 400 970 {lab=bottom1}
C {devices/lab_pin.sym} 400 940 0 0 {name=l_bottom1_400_970 lab=bottom1}
N 400 1030 400 1060 {lab=bottom2}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l_bottom2_400_1030 lab=bottom2}
N 350 1000 380 1000 {lab=VSS}
C {devices/lab_pin.sym} 350 1000 0 0 {name=l_vss_380_1000 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=Rbottom_2
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 600 940 600 970 {lab=bottom2}
C {devices/lab_pin.sym} 600 940 0 0 {name=l_bottom2_600_970 lab=bottom2}
N 600 1030 600 1060 {lab=bottom3}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l_bottom3_600_1030 lab=bottom3}
N 550 1000 580 1000 {lab=VSS}
C {devices/lab_pin.sym} 550 1000 0 0 {name=l_vss_580_1000 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=Rbottom_3
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 800 940 800 970 {lab=bottom3}
C {devices/lab_pin.sym} 800 940 0 0 {name=l_bottom3_800_970 lab=bottom3}
N 800 1030 800 1060 {lab=bottom4}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l_bottom4_800_1030 lab=bottom4}
N 750 1000 780 1000 {lab=VSS}
C {devices/lab_pin.sym} 750 1000 0 0 {name=l_vss_780_1000 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=Rbottom_4
W=2.85
L=3.66
model=res_high_po
spiceprefix=X
mult=1
}
N 1000 940 1000 970 {lab=bottom4}
C {devices/lab_pin.sym} 1000 940 0 0 {name=l_bottom4_1000_970 lab=bottom4}
N 1000 1030 1000 1060 {lab=VSS}
C {devices/lab_pin.sym} 1000 1060 0 0 {name=l_vss_1000_1030 lab=VSS}
N 950 1000 980 1000 {lab=VSS}
C {devices/lab_pin.sym} 950 1000 0 0 {name=l_vss_980_1000 lab=VSS}
