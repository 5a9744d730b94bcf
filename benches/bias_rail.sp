bias block rails under the gate charge of the four units: a ramp, the reset from 1020 to 0 and the next ramp's start

.param vdd=1.5
.param vref=0.5
.param ramp_top={0.714*vdd+0.006}
.param span=0.495
* the mean currents of the load over one ramp, from python3 -m ammonite_ramp.bias
.param load_n=0.40173u
.param load_p=1.4980u

vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vdd 0 vref vbn vbp vswn vswp vcn bias

* one cell of each polarity steered by its switch, the NMOS one under its cascode, the NMOS one at the bottom of the ramp and the PMOS one at its top
vcells cells 0 {vdd}
xsensen drain_n vbn 0 unit_n
xcascoden tail_n vcn drain_n 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
xswitchn bottom vswn tail_n 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
vbottom bottom 0 {ramp_top-span}
xsensep tail_p vbp cells unit_p
xswitchp top vswp tail_p cells sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
vtop top 0 {ramp_top}

* the switch gates' charge in a pulse after each step, drawn from VSWN and given to VSWP, written by
* python3 -m ammonite_ramp.bias load benches
aload [%id(vswn 0) %id(0 vswp)] gates
.model gates filesource(file="$ROOT/benches/bias_load.txt" amploffset=[0 0] amplscale=[1 1])
iaverage_n vswn 0 {load_n}
iaverage_p 0 vswp {load_p}

.control
set num_threads=1
* the cells' currents under the mean load, against which python3 -m ammonite_ramp.bias rail takes each step's error
op
let reference_n_a = abs(i(vbottom))
let reference_p_a = abs(i(vtop))
let vswn_loaded = v(vswn)
print reference_n_a reference_p_a
alter iaverage_n dc = 0
alter iaverage_p dc = 0
op
let vswn_droop_mv = 1000 * (v(vswn) - op1.vswn_loaded)
print vswn_droop_mv
tran 0.1n 6.1u
meas tran drain_n_min_v min v(tail_n)
meas tran vswn_min_v min v(vswn)
meas tran vswp_max_v max v(vswp)
wrdata rail.txt abs(i(vbottom)) abs(i(vtop))
.endc
.end
