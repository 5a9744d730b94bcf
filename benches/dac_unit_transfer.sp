dac_unit transfer: all 256 codes clocked in by a counter at 50 MHz, OUT held at the middle of the ramp

.param vdd=1.5
.param unit_current=606.5n
.param cell_n=0.2935
.param tail_n=0.4239
.param cell_p=0.27
.param span=0.495
.param ramp_top={0.714*vdd+0.006}

vdd vdd 0 {vdd}

* bias from diode-connected unit cells, buffered because the gates of 255 cells hold a charge that the
* first edges would move
irefn vdd refn {unit_current}
xrefn refn refn 0 unit_n
evbn vbn 0 refn 0 1
irefp refp 0 {unit_current}
xrefp refp refp vdd unit_p
evbp vbp 0 refp 0 1

* switch and cascode rails from a replica that holds the NMOS cell's drain and its pair's common node at their
* targets, and the PMOS cell's drain at its own
xrepun drainn vbn 0 unit_n
xrepcn tailn vcn drainn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
xrepsn vdd vswn tailn 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
vsetc setc 0 {cell_n}
erepc vcn 0 setc drainn 1000
vsetn setn 0 {tail_n}
erepn vswn 0 setn tailn 1000
xrepup tailp vbp vdd unit_p
xrepsp 0 vswp tailp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
vsetp setp 0 {vdd-cell_p}
erepp vswp 0 setp tailp 1000

* CK rises every 20 ns from 5 ns, written by python3 -m ammonite_ramp.stimulus
astimulus [ck_d] clock
.model clock d_source(input_file="$ROOT/benches/dac_unit_clock.vec")

* an 8-bit counter of toggle flip-flops on the falling edge of CK, so that code k is captured on edge k
aclock_bar ck_d ck_bar_d inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aone one_d one
.model one d_pullup(load=1e-12)
atoggle0 one_d ck_bar_d null null q0 nq0 toggle
atoggle1 q0 ck_bar_d null null q1 nq1 toggle
aand2 [q0 q1] t2 and
atoggle2 t2 ck_bar_d null null q2 nq2 toggle
aand3 [t2 q2] t3 and
atoggle3 t3 ck_bar_d null null q3 nq3 toggle
aand4 [t3 q3] t4 and
atoggle4 t4 ck_bar_d null null q4 nq4 toggle
aand5 [t4 q4] t5 and
atoggle5 t5 ck_bar_d null null q5 nq5 toggle
aand6 [t5 q5] t6 and
atoggle6 t6 ck_bar_d null null q6 nq6 toggle
aand7 [t6 q6] t7 and
atoggle7 t7 ck_bar_d null null q7 nq7 toggle
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
abridge [ck_d q7 q6 q5 q4 q3 q2 q1 q0] [ck d7 d6 d5 d4 d3 d2 d1 d0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUT held at the middle of the ramp
xdut vdd 0 vbn vbp vswn vswp vcn ck d7 d6 d5 d4 d3 d2 d1 d0 out dac_unit
vout out 0 {ramp_top-span/2}

* the slaves start at 0, since a latch on its own has a balanced operating point that the first edge cannot leave
.nodeset v(xdut.xbit0.set)=0 v(xdut.xbit0.set_bar)={vdd} v(xdut.xbit1.set)=0 v(xdut.xbit1.set_bar)={vdd} v(xdut.xbit2.set)=0 v(xdut.xbit2.set_bar)={vdd}
+ v(xdut.xbit3.set)=0 v(xdut.xbit3.set_bar)={vdd} v(xdut.xbit4.set)=0 v(xdut.xbit4.set_bar)={vdd} v(xdut.xsegment1.set)=0 v(xdut.xsegment1.set_bar)={vdd}
+ v(xdut.xsegment2.set)=0 v(xdut.xsegment2.set_bar)={vdd} v(xdut.xsegment3.set)=0 v(xdut.xsegment3.set_bar)={vdd} v(xdut.xsegment4.set)=0 v(xdut.xsegment4.set_bar)={vdd}
+ v(xdut.xsegment5.set)=0 v(xdut.xsegment5.set_bar)={vdd} v(xdut.xsegment6.set)=0 v(xdut.xsegment6.set_bar)={vdd} v(xdut.xsegment7.set)=0 v(xdut.xsegment7.set_bar)={vdd}

.control
set num_threads=1
tran 20p 5125n

* current into OUT over 12 to 19 ns after each edge, read by python3 -m ammonite_ramp.unit_dnl transfer
let code = 0
while code < 256
  let start = 5n + code * 20n + 12n
  let stop = start + 7n
  meas tran current avg i(vout) from=$&start to=$&stop
  echo code_current$&code = $&current
  let code = code + 1
end
.endc
.end
