slice cell bench: unit current, output impedance, off-side leakage and common-node swing

.param vdd=1.5
.param unit_current=606.5n
.param cell_n=0.2935
.param tail_n=0.4239
.param cell_p=0.27
.param ramp_top={0.714*vdd+0.006}

vdd vdd 0 {vdd}

* bias from diode-connected unit cells
irefn vdd vbn {unit_current}
xrefn vbn vbn 0 unit_n
irefp vbp 0 {unit_current}
xrefp vbp vbp vdd unit_p

* switch and cascode rails from a replica that holds the NMOS cell's drain and its pair's common node at their
* targets, and the PMOS cell's drain at its own
xrepun drainn vbn 0 unit_n
xrepcn tailn vcn drainn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
xrepsn vdd vdd vswn 0 tailn 0 steer_n
vsetc setc 0 {cell_n}
erepc vcn 0 setc drainn 1000
vsetn setn 0 {tail_n}
erepn vswn 0 setn tailn 1000
xrepup tailp vbp vdd unit_p
xrepsp 0 0 vswp vdd tailp vdd steer_p
vsetp setp 0 {vdd-cell_p}
erepp vswp 0 setp tailp 1000

* steered to OUT, OUT held by a source
xonn outn vdd vswn 0 vbn vcn 0 slice_n
voutn outn 0 dc 0.53 ac 1
xonp outp 0 vswp vdd vbp vdd slice_p
voutp outp 0 dc 1.02 ac 1

* steered to the dump, OUT held by a source
xoffn offn vdd 0 vswn vbn vcn 0 slice_n
voffn offn 0 1.02
xoffp offp 0 vdd vswp vbp vdd slice_p
voffp offp 0 0.53

* switching with OUT near the top of the ramp
vstep step 0 pulse(0 1 5n 100p 100p 7n 20n)
bswon swon 0 v = v(vswn) * v(step)
bswdn swdn 0 v = v(vswn) * (1 - v(step))
xswn swoutn vdd swon swdn vbn vcn 0 slice_n
vswoutn swoutn 0 {ramp_top}
bswop swop 0 v = v(vdd) - (v(vdd) - v(vswp)) * v(step)
bswdp swdp 0 v = v(vswp) + (v(vdd) - v(vswp)) * v(step)
xswp swoutp 0 swop swdp vbp vdd slice_p
vswoutp swoutp 0 {ramp_top}

.control
set num_threads=1
op
let i_n_na = -i(voutn) * 1e9
let i_p_na = i(voutp) * 1e9
let leak_n_ppm = abs(i(voffn) / i(voutn)) * 1e6
let leak_p_ppm = abs(i(voffp) / i(voutp)) * 1e6
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vswn_v = v(vswn)
let vswp_v = v(vswp)
let drain_n_v = v(xonn.drain)
let tail_n_v = v(xonn.tail)
print i_n_na i_p_na leak_n_ppm leak_p_ppm vbn_v vcn_v vswn_v vswp_v drain_n_v tail_n_v

* output impedance across the ramp
alter voutn dc = 0.53
alter voutp dc = 0.53
ac lin 1 1 1
let zout_n_530mv_gohm = 1e-9 / abs(i(voutn))
let zout_p_530mv_gohm = 1e-9 / abs(i(voutp))
print zout_n_530mv_gohm zout_p_530mv_gohm
alter voutn dc = 0.7
alter voutp dc = 0.7
ac lin 1 1 1
let zout_n_700mv_gohm = 1e-9 / abs(i(voutn))
let zout_p_700mv_gohm = 1e-9 / abs(i(voutp))
print zout_n_700mv_gohm zout_p_700mv_gohm
alter voutn dc = 0.85
alter voutp dc = 0.85
ac lin 1 1 1
let zout_n_850mv_gohm = 1e-9 / abs(i(voutn))
let zout_p_850mv_gohm = 1e-9 / abs(i(voutp))
print zout_n_850mv_gohm zout_p_850mv_gohm
alter voutn dc = 1.02
alter voutp dc = 1.02
ac lin 1 1 1
let zout_n_1020mv_gohm = 1e-9 / abs(i(voutn))
let zout_p_1020mv_gohm = 1e-9 / abs(i(voutp))
print zout_n_1020mv_gohm zout_p_1020mv_gohm

* common node of the switching pair, and the NMOS cell's drain below its cascode
tran 5p 20n
meas tran tail_swing_n pp v(xswn.tail) from=2n to=20n
meas tran tail_swing_p pp v(xswp.tail) from=2n to=20n
meas tran drain_swing_n pp v(xswn.drain) from=2n to=20n
let swing_n_mv = tail_swing_n * 1000
let swing_p_mv = tail_swing_p * 1000
let drain_swing_n_mv = drain_swing_n * 1000
print swing_n_mv swing_p_mv drain_swing_n_mv
.endc
.end
