dac_unit line currents: the current of every line into OUT at the bottom, middle and top of the ramp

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

* clock and a first period of code 0 that sets the flip-flops, then 13 codes of 38 ns, written by
* python3 -m ammonite_ramp.stimulus
astimulus [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/dac_unit_lines.vec")
abridge [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [ck d7 d6 d5 d4 d3 d2 d1 d0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUT at the bottom of the ramp for 14 ns from every rising clock edge, then 12 ns at the middle and 12 ns at the top
xdut vdd 0 vbn vbp vswn vswp vcn ck d7 d6 d5 d4 d3 d2 d1 d0 out dac_unit
vout out middle pulse(0 {span/2} 19n 100p 100p 23.8n 38n)
vtop middle bottom pulse(0 {span/2} 31n 100p 100p 11.8n 38n)
vbottom bottom 0 {ramp_top-span}

* the slaves start at 0, since a latch on its own has a balanced operating point that the first edge cannot leave
.nodeset v(xdut.xbit0.set)=0 v(xdut.xbit0.set_bar)={vdd} v(xdut.xbit1.set)=0 v(xdut.xbit1.set_bar)={vdd} v(xdut.xbit2.set)=0 v(xdut.xbit2.set_bar)={vdd}
+ v(xdut.xbit3.set)=0 v(xdut.xbit3.set_bar)={vdd} v(xdut.xbit4.set)=0 v(xdut.xbit4.set_bar)={vdd} v(xdut.xsegment1.set)=0 v(xdut.xsegment1.set_bar)={vdd}
+ v(xdut.xsegment2.set)=0 v(xdut.xsegment2.set_bar)={vdd} v(xdut.xsegment3.set)=0 v(xdut.xsegment3.set_bar)={vdd} v(xdut.xsegment4.set)=0 v(xdut.xsegment4.set_bar)={vdd}
+ v(xdut.xsegment5.set)=0 v(xdut.xsegment5.set_bar)={vdd} v(xdut.xsegment6.set)=0 v(xdut.xsegment6.set_bar)={vdd} v(xdut.xsegment7.set)=0 v(xdut.xsegment7.set_bar)={vdd}

.control
set num_threads=1
tran 20p 537n

* current into OUT over 1.5 ns near the end of each level of each code, read by python3 -m ammonite_ramp.unit_dnl lines
let code = 0
while code < 13
  let level = 0
  while level < 3
    let start = 43n + code * 38n + 12.2n + level * 12n
    let stop = start + 1.5n
    meas tran current avg i(vout) from=$&start to=$&stop
    let index = level * 13 + code
    echo line_current$&index = $&current
    let level = level + 1
  end
  let code = code + 1
end
let vswn_v = v(vswn)[0]
let vswp_v = v(vswp)[0]
print vswn_v vswp_v
.endc
.end
