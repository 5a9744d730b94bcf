dac_unit setup and hold: D changes exactly at the stated setup and hold limits on the carries 31 to 32 and 127 to 128

.param vdd=1.5
.param unit_current=606.5n
.param cell_n=0.2935
.param tail_n=0.4239
.param cell_p=0.27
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

* each carry: old, old, new (D at the setup limit before its edge), new, old, old (the new code of the next edge
* arrives at the hold limit after this one), new, new; written by python3 -m ammonite_ramp.stimulus
astimulus [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/dac_unit_setup.vec")
abridge [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [ck d7 d6 d5 d4 d3 d2 d1 d0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUT held at the middle of the ramp
xdut vdd 0 vbn vbp vswn vswp vcn ck d7 d6 d5 d4 d3 d2 d1 d0 out dac_unit
vout out 0 {ramp_top-0.2475}

* the slaves start at 0, since a latch on its own has a balanced operating point that the first edge cannot leave
.nodeset v(xdut.xbit0.set)=0 v(xdut.xbit0.set_bar)={vdd} v(xdut.xbit1.set)=0 v(xdut.xbit1.set_bar)={vdd} v(xdut.xbit2.set)=0 v(xdut.xbit2.set_bar)={vdd}
+ v(xdut.xbit3.set)=0 v(xdut.xbit3.set_bar)={vdd} v(xdut.xbit4.set)=0 v(xdut.xbit4.set_bar)={vdd} v(xdut.xsegment1.set)=0 v(xdut.xsegment1.set_bar)={vdd}
+ v(xdut.xsegment2.set)=0 v(xdut.xsegment2.set_bar)={vdd} v(xdut.xsegment3.set)=0 v(xdut.xsegment3.set_bar)={vdd} v(xdut.xsegment4.set)=0 v(xdut.xsegment4.set_bar)={vdd}
+ v(xdut.xsegment5.set)=0 v(xdut.xsegment5.set_bar)={vdd} v(xdut.xsegment6.set)=0 v(xdut.xsegment6.set_bar)={vdd} v(xdut.xsegment7.set)=0 v(xdut.xsegment7.set_bar)={vdd}

* Gear integration, since the trapezoidal rule stalled on a flip-flop's edge at tt in one run, and a shunt of
* 1 Tohm on every node, since with Gear alone ngspice 45 stopped at the clock edge of 125 ns at tt with a time step
* too small
.option method=gear rshunt=1e12

.control
set num_threads=1
tran 10p 325n

* current into OUT over 12 to 19 ns after rising edge k at 5 + 20 k ns, when the step has settled
let late = vector(16)
let index = 0
while index < 16
  let from = 5n + index * 20n + 12n
  let to = from + 7n
  meas tran current avg i(vout) from=$&from to=$&to
  let late[index] = current
  let index = index + 1
end

* the captured share of each step, against 1 at the setup limit and 0 at the hold limit
let start = 0
foreach carry 32 128
  let step = late[start + 3] - late[start + 1]
  let setup_error = abs((late[start + 2] - late[start + 1]) / step - 1)
  let step = late[start + 7] - late[start + 4]
  let hold_error = abs((late[start + 5] - late[start + 4]) / step)
  echo setup_error_$carry = $&setup_error
  echo hold_error_$carry = $&hold_error
  let start = start + 8
end
.endc
.end
