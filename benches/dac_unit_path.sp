dac_unit clock path: CK to the crossing of each pair's gates, line skew, crossing levels and common-node swing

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

* codes 0, 0, 255, 0, 127, 128, 127, 127 on rising edges 20 ns apart from 5 ns, by python3 -m ammonite_ramp.stimulus
astimulus [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/dac_unit_path.vec")
abridge [ck_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [ck d7 d6 d5 d4 d3 d2 d1 d0] volts
.model volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUT held at the top of the ramp, where the pairs have the least headroom
xdut vdd 0 vbn vbp vswn vswp vcn ck d7 d6 d5 d4 d3 d2 d1 d0 out dac_unit
vout out 0 {ramp_top}

* the slaves start at 0, since a latch on its own has a balanced operating point that the first edge cannot leave
.nodeset v(xdut.xbit0.set)=0 v(xdut.xbit0.set_bar)={vdd} v(xdut.xbit1.set)=0 v(xdut.xbit1.set_bar)={vdd} v(xdut.xbit2.set)=0 v(xdut.xbit2.set_bar)={vdd}
+ v(xdut.xbit3.set)=0 v(xdut.xbit3.set_bar)={vdd} v(xdut.xbit4.set)=0 v(xdut.xbit4.set_bar)={vdd} v(xdut.xsegment1.set)=0 v(xdut.xsegment1.set_bar)={vdd}
+ v(xdut.xsegment2.set)=0 v(xdut.xsegment2.set_bar)={vdd} v(xdut.xsegment3.set)=0 v(xdut.xsegment3.set_bar)={vdd} v(xdut.xsegment4.set)=0 v(xdut.xsegment4.set_bar)={vdd}
+ v(xdut.xsegment5.set)=0 v(xdut.xsegment5.set_bar)={vdd} v(xdut.xsegment6.set)=0 v(xdut.xsegment6.set_bar)={vdd} v(xdut.xsegment7.set)=0 v(xdut.xsegment7.set_bar)={vdd}

* Gear integration, since the trapezoidal rule stalled on a flip-flop's edge at tt in one run
.option method=gear

.control
set num_threads=1
tran 10p 165n
let half = v(vdd)[0] / 2
let vswn_v = v(vswn)[0]
let vswp_v = v(vswp)[0]
let vdd_v = v(vdd)[0]

* crossing of each changing line after the edges of 0 to 255 (2), 255 to 0 (3), 127 to 128 (5) and back (6)
let delays = vector(36)
let count = 0
foreach edge 2 3
  let start = 5n + $edge * 20n - 1n
  meas tran clock when v(ck)=$&half rise=1 td=$&start
  foreach line bit0 bit1 bit2 bit3 bit4 segment1 segment2 segment3 segment4 segment5 segment6 segment7
    meas tran crossing when v(xdut.{$line}_q)=v(xdut.{$line}_q_bar) cross=1 td=$&start
    let delays[count] = crossing - clock
    let count = count + 1
  end
end
foreach edge 5 6
  let start = 5n + $edge * 20n - 1n
  meas tran clock when v(ck)=$&half rise=1 td=$&start
  foreach line bit0 bit1 bit2 bit3 bit4 segment4
    meas tran crossing when v(xdut.{$line}_q)=v(xdut.{$line}_q_bar) cross=1 td=$&start
    let delays[count] = crossing - clock
    let count = count + 1
  end
end

* latest crossing of each edge, rising codes at edges 2 and 5, falling codes at 3 and 6
let up_full = vecmax(delays[0,11])
let down_full = vecmax(delays[12,23])
let up_carry = vecmax(delays[24,29])
let down_carry = vecmax(delays[30,35])
compose rising values $&up_full $&up_carry
compose falling values $&down_full $&down_carry
let spread_up = vecmax(delays[0,11]) - vecmin(delays[0,11])
let spread_down = vecmax(delays[12,23]) - vecmin(delays[12,23])
let spread_carry_up = vecmax(delays[24,29]) - vecmin(delays[24,29])
let spread_carry_down = vecmax(delays[30,35]) - vecmin(delays[30,35])
compose spread_full values $&spread_up $&spread_down
compose spread_carry values $&spread_carry_up $&spread_carry_down
let path_rise_ns = vecmax(rising) * 1e9
let path_fall_ns = vecmax(falling) * 1e9
let skew_full_ps = vecmax(spread_full) * 1e12
let skew_carry_ps = vecmax(spread_carry) * 1e12
print path_rise_ns path_fall_ns skew_full_ps skew_carry_ps

* crossing levels as a share of each pair's swing from its low rail, on the carry into segment 4
meas tran segment_level find v(xdut.segment4_q) when v(xdut.segment4_q)=v(xdut.segment4_q_bar) cross=1 td=104n
meas tran bit1_level find v(xdut.bit1_q) when v(xdut.bit1_q)=v(xdut.bit1_q_bar) cross=1 td=104n
let crossing_n = segment_level / vswn_v
let crossing_p = (bit1_level - vswp_v) / (vdd_v - vswp_v)
print crossing_n crossing_p

* common-node swing while every line switches, from the first change to the end
meas tran segment_high max v(xdut.segment4_tail) from=40n to=165n
meas tran segment_low min v(xdut.segment4_tail) from=40n to=165n
meas tran bit1_high max v(xdut.bit1_tail) from=40n to=165n
meas tran bit1_low min v(xdut.bit1_tail) from=40n to=165n
let swing_segment_mv = (segment_high - segment_low) * 1e3
let swing_bit1_mv = (bit1_high - bit1_low) * 1e3
print swing_segment_mv swing_bit1_mv
.endc
.end
