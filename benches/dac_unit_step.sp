dac_unit carry into segment 4: logic current with the cells off, and glitch at OUT into the load network

.param vdd=1.5
.param unit_current=606.5n
.param cell_n=0.2935
.param tail_n=0.4239
.param cell_p=0.27
.param span=0.495
.param ramp_top={0.714*vdd+0.006}
.param r_top=1120.2
.param r_bottom=2800.5
.param c_out=2.6p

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

* codes 127, 127, 128, 128 on rising edges 20 ns apart from 5 ns, by python3 -m ammonite_ramp.stimulus
astimulus [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/dac_unit_step.vec")
abridge [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [ck d7 d6 d5 d4 d3 d2 d1 d0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* the unit into the plan's load network, R_TOP and R_BOT of the sizing table and 2.6 pF
xdut vdd 0 vbn vbp vswn vswp vcn ck d7 d6 d5 d4 d3 d2 d1 d0 out dac_unit
rtop vdd out {r_top}
rbottom out 0 {r_bottom}
cout out 0 {c_out}

* the unit again with its cells off, each of its supplies through its own source
xlogic logic_vdd 0 0 logic_vdd logic_vswn logic_vswp 0 logic_ck d7 d6 d5 d4 d3 d2 d1 d0 logic_out dac_unit
vlogic logic_vdd 0 {vdd}
vlogic_vswn vswn logic_vswn 0
vlogic_vswp vswp logic_vswp 0
vlogic_ck ck logic_ck 0
vlogic_out logic_out 0 {ramp_top-span/2}

* the slaves start at 0, since a latch on its own has a balanced operating point that the first edge cannot leave
.nodeset v(xdut.xbit0.set)=0 v(xdut.xbit0.set_bar)={vdd} v(xdut.xbit1.set)=0 v(xdut.xbit1.set_bar)={vdd} v(xdut.xbit2.set)=0 v(xdut.xbit2.set_bar)={vdd}
+ v(xdut.xbit3.set)=0 v(xdut.xbit3.set_bar)={vdd} v(xdut.xbit4.set)=0 v(xdut.xbit4.set_bar)={vdd} v(xdut.xsegment1.set)=0 v(xdut.xsegment1.set_bar)={vdd}
+ v(xdut.xsegment2.set)=0 v(xdut.xsegment2.set_bar)={vdd} v(xdut.xsegment3.set)=0 v(xdut.xsegment3.set_bar)={vdd} v(xdut.xsegment4.set)=0 v(xdut.xsegment4.set_bar)={vdd}
+ v(xdut.xsegment5.set)=0 v(xdut.xsegment5.set_bar)={vdd} v(xdut.xsegment6.set)=0 v(xdut.xsegment6.set_bar)={vdd} v(xdut.xsegment7.set)=0 v(xdut.xsegment7.set_bar)={vdd}
.nodeset v(xlogic.xbit0.set)=0 v(xlogic.xbit0.set_bar)={vdd} v(xlogic.xbit1.set)=0 v(xlogic.xbit1.set_bar)={vdd} v(xlogic.xbit2.set)=0 v(xlogic.xbit2.set_bar)={vdd}
+ v(xlogic.xbit3.set)=0 v(xlogic.xbit3.set_bar)={vdd} v(xlogic.xbit4.set)=0 v(xlogic.xbit4.set_bar)={vdd} v(xlogic.xsegment1.set)=0 v(xlogic.xsegment1.set_bar)={vdd}
+ v(xlogic.xsegment2.set)=0 v(xlogic.xsegment2.set_bar)={vdd} v(xlogic.xsegment3.set)=0 v(xlogic.xsegment3.set_bar)={vdd} v(xlogic.xsegment4.set)=0 v(xlogic.xsegment4.set_bar)={vdd}
+ v(xlogic.xsegment5.set)=0 v(xlogic.xsegment5.set_bar)={vdd} v(xlogic.xsegment6.set)=0 v(xlogic.xsegment6.set_bar)={vdd} v(xlogic.xsegment7.set)=0 v(xlogic.xsegment7.set_bar)={vdd}

* Gear integration, since the trapezoidal rule stalled on a flip-flop's edge at tt in one run
.option method=gear

.control
set num_threads=1
tran 10p 76n

* logic current over the period around the carry on edge 2 at 45 ns, and over the quiet period after it
* Each rail counts only while it delivers, since its buffer sinks into VSS what it takes. The clock counts
* with the charge that its driver delivers on the rising edge.
meas tran supply avg i(vlogic) from=35n to=55n
meas tran rail_n avg i(vlogic_vswn) from=35n to=55n
meas tran rail_p avg i(vlogic_vswp) from=35n to=55n
meas tran clock integ i(vlogic_ck) from=44n to=54n
let logic_transition_ua = (-supply + rail_n * (rail_n gt 0) + rail_p * (rail_p gt 0) + clock / 20n) * 1e6
meas tran supply avg i(vlogic) from=55n to=75n
meas tran rail_n avg i(vlogic_vswn) from=55n to=75n
meas tran rail_p avg i(vlogic_vswp) from=55n to=75n
meas tran clock integ i(vlogic_ck) from=64n to=74n
let logic_quiet_ua = (-supply + rail_n * (rail_n gt 0) + rail_p * (rail_p gt 0) + clock / 20n) * 1e6
print logic_transition_ua logic_quiet_ua

* glitch: the area of OUT outside the band between the settled levels of codes 127 and 128
meas tran old avg v(out) from=42n to=45n
meas tran new avg v(out) from=60n to=65n
let above = (v(out) - old) * (v(out) gt old)
let below = (new - v(out)) * (v(out) lt new)
meas tran area_above integ above from=35n to=65n
meas tran area_below integ below from=35n to=65n
let glitch_pvs = (area_above + area_below) * 1e12
let step_mv = (old - new) * 1e3
print glitch_pvs step_mv
.endc
.end
