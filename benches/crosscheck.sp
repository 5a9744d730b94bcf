transient of ramp_gen clocked on its four phases through codes 0 to 24 and 500 to 520
* written by python3 -m ammonite_ramp.crosscheck deck; run by python3 -m ammonite_ramp.crosscheck run

.param vdd=1.5

vdd vdd 0 {vdd}
vref vref 0 0.5
astimulus [ck0_d ck1_d ck2_d ck3_d d0_7_d d0_6_d d0_5_d d0_4_d d0_3_d d0_2_d d0_1_d d0_0_d d1_7_d d1_6_d d1_5_d d1_4_d d1_3_d d1_2_d d1_1_d d1_0_d d2_7_d d2_6_d d2_5_d d2_4_d d2_3_d d2_2_d d2_1_d d2_0_d d3_7_d d3_6_d d3_5_d d3_4_d d3_3_d d3_2_d d3_1_d d3_0_d] codes
.model codes d_source(input_file="$ROOT/benches/crosscheck.vec")
abridge [ck0_d ck1_d ck2_d ck3_d d0_7_d d0_6_d d0_5_d d0_4_d d0_3_d d0_2_d d0_1_d d0_0_d d1_7_d d1_6_d d1_5_d d1_4_d d1_3_d d1_2_d d1_1_d d1_0_d d2_7_d d2_6_d d2_5_d d2_4_d d2_3_d d2_2_d d2_1_d d2_0_d d3_7_d d3_6_d d3_5_d d3_4_d d3_3_d d3_2_d d3_1_d d3_0_d] [ck0 ck1 ck2 ck3 d0_7 d0_6 d0_5 d0_4 d0_3 d0_2 d0_1 d0_0 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xdut vdd 0 vref ck0 ck1 ck2 ck3 d0_7 d0_6 d0_5 d0_4 d0_3 d0_2 d0_1 d0_0 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 out ramp_gen
cload out 0 2p

* every slave latch is held at code 0 through the operating point and freed after
.ic v(xdut.xunit0.xbit0.set)=0 v(xdut.xunit0.xbit0.set_bar)={vdd} v(xdut.xunit0.xbit1.set)=0 v(xdut.xunit0.xbit1.set_bar)={vdd} v(xdut.xunit0.xbit2.set)=0 v(xdut.xunit0.xbit2.set_bar)={vdd} v(xdut.xunit0.xbit3.set)=0 v(xdut.xunit0.xbit3.set_bar)={vdd}
.ic v(xdut.xunit0.xbit4.set)=0 v(xdut.xunit0.xbit4.set_bar)={vdd} v(xdut.xunit0.xsegment1.set)=0 v(xdut.xunit0.xsegment1.set_bar)={vdd} v(xdut.xunit0.xsegment2.set)=0 v(xdut.xunit0.xsegment2.set_bar)={vdd} v(xdut.xunit0.xsegment3.set)=0 v(xdut.xunit0.xsegment3.set_bar)={vdd}
.ic v(xdut.xunit0.xsegment4.set)=0 v(xdut.xunit0.xsegment4.set_bar)={vdd} v(xdut.xunit0.xsegment5.set)=0 v(xdut.xunit0.xsegment5.set_bar)={vdd} v(xdut.xunit0.xsegment6.set)=0 v(xdut.xunit0.xsegment6.set_bar)={vdd} v(xdut.xunit0.xsegment7.set)=0 v(xdut.xunit0.xsegment7.set_bar)={vdd}
.ic v(xdut.xunit1.xbit0.set)=0 v(xdut.xunit1.xbit0.set_bar)={vdd} v(xdut.xunit1.xbit1.set)=0 v(xdut.xunit1.xbit1.set_bar)={vdd} v(xdut.xunit1.xbit2.set)=0 v(xdut.xunit1.xbit2.set_bar)={vdd} v(xdut.xunit1.xbit3.set)=0 v(xdut.xunit1.xbit3.set_bar)={vdd}
.ic v(xdut.xunit1.xbit4.set)=0 v(xdut.xunit1.xbit4.set_bar)={vdd} v(xdut.xunit1.xsegment1.set)=0 v(xdut.xunit1.xsegment1.set_bar)={vdd} v(xdut.xunit1.xsegment2.set)=0 v(xdut.xunit1.xsegment2.set_bar)={vdd} v(xdut.xunit1.xsegment3.set)=0 v(xdut.xunit1.xsegment3.set_bar)={vdd}
.ic v(xdut.xunit1.xsegment4.set)=0 v(xdut.xunit1.xsegment4.set_bar)={vdd} v(xdut.xunit1.xsegment5.set)=0 v(xdut.xunit1.xsegment5.set_bar)={vdd} v(xdut.xunit1.xsegment6.set)=0 v(xdut.xunit1.xsegment6.set_bar)={vdd} v(xdut.xunit1.xsegment7.set)=0 v(xdut.xunit1.xsegment7.set_bar)={vdd}
.ic v(xdut.xunit2.xbit0.set)=0 v(xdut.xunit2.xbit0.set_bar)={vdd} v(xdut.xunit2.xbit1.set)=0 v(xdut.xunit2.xbit1.set_bar)={vdd} v(xdut.xunit2.xbit2.set)=0 v(xdut.xunit2.xbit2.set_bar)={vdd} v(xdut.xunit2.xbit3.set)=0 v(xdut.xunit2.xbit3.set_bar)={vdd}
.ic v(xdut.xunit2.xbit4.set)=0 v(xdut.xunit2.xbit4.set_bar)={vdd} v(xdut.xunit2.xsegment1.set)=0 v(xdut.xunit2.xsegment1.set_bar)={vdd} v(xdut.xunit2.xsegment2.set)=0 v(xdut.xunit2.xsegment2.set_bar)={vdd} v(xdut.xunit2.xsegment3.set)=0 v(xdut.xunit2.xsegment3.set_bar)={vdd}
.ic v(xdut.xunit2.xsegment4.set)=0 v(xdut.xunit2.xsegment4.set_bar)={vdd} v(xdut.xunit2.xsegment5.set)=0 v(xdut.xunit2.xsegment5.set_bar)={vdd} v(xdut.xunit2.xsegment6.set)=0 v(xdut.xunit2.xsegment6.set_bar)={vdd} v(xdut.xunit2.xsegment7.set)=0 v(xdut.xunit2.xsegment7.set_bar)={vdd}
.ic v(xdut.xunit3.xbit0.set)=0 v(xdut.xunit3.xbit0.set_bar)={vdd} v(xdut.xunit3.xbit1.set)=0 v(xdut.xunit3.xbit1.set_bar)={vdd} v(xdut.xunit3.xbit2.set)=0 v(xdut.xunit3.xbit2.set_bar)={vdd} v(xdut.xunit3.xbit3.set)=0 v(xdut.xunit3.xbit3.set_bar)={vdd}
.ic v(xdut.xunit3.xbit4.set)=0 v(xdut.xunit3.xbit4.set_bar)={vdd} v(xdut.xunit3.xsegment1.set)=0 v(xdut.xunit3.xsegment1.set_bar)={vdd} v(xdut.xunit3.xsegment2.set)=0 v(xdut.xunit3.xsegment2.set_bar)={vdd} v(xdut.xunit3.xsegment3.set)=0 v(xdut.xunit3.xsegment3.set_bar)={vdd}
.ic v(xdut.xunit3.xsegment4.set)=0 v(xdut.xunit3.xsegment4.set_bar)={vdd} v(xdut.xunit3.xsegment5.set)=0 v(xdut.xunit3.xsegment5.set_bar)={vdd} v(xdut.xunit3.xsegment6.set)=0 v(xdut.xunit3.xsegment6.set_bar)={vdd} v(xdut.xunit3.xsegment7.set)=0 v(xdut.xunit3.xsegment7.set_bar)={vdd}

.options klu method=gear

.control
set num_threads=1
tran 10p 2.3e-05 0 1n
wrdata crosscheck.txt v(out)
.endc
.end
