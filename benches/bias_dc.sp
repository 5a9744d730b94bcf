bias block: reference current, cell currents, rails, supply current, loop gains and noise at VBN

.param vdd=1.5
.param vref=0.5
.param ramp_top={0.714*vdd+0.006}
.param span=0.495

vdd vdd 0 {vdd}
vref vref 0 {vref} ac 1
xdut vdd 0 vref vbn vbp vswn vswp vcn bias

* one cell of each polarity steered by its switch, the NMOS one under its cascode, the NMOS one at the bottom of the ramp and the PMOS one at its
* top, fed from a supply of their own so that i(vdd) is the block's
vcells cells 0 {vdd}
xsensen drain_n vbn 0 unit_n
xcascoden tail_n vcn drain_n 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
xswitchn bottom vswn tail_n 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
vbottom bottom 0 {ramp_top-span}
xsensep tail_p vbp cells unit_p
xswitchp top vswp tail_p cells sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
vtop top 0 {ramp_top}

* a cell whose gate follows VBN with a step, for the transconductance of the cells at this bias
egate gate_follow 0 vbn 0 1
vstep gate_step gate_follow 0
xgm gm_drain gate_step 0 unit_n
vgm gm_drain 0 0.2935

* one unit of the load resistor at VREF, for VREF / R_REF with the 46 units and 32 cells of the sizing table
xunit unit 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.66
vunit unit 0 {vref}

.control
set num_threads=1
op
let r_unit_ohm = v(vref) / abs(i(vunit))
let ideal_reference = v(vref) / (46 * r_unit_ohm)
let iref_error_pct = 100 * (v(xdut.reference) / v(vref) - 1)
let unit_n_error_pct = 100 * (abs(i(vbottom)) * 32 / ideal_reference - 1)
let unit_p_error_pct = 100 * (abs(i(vtop)) * 32 / ideal_reference - 1)
let pmos_nmos = abs(i(vtop)) / abs(i(vbottom))
let drain_n_v = v(tail_n)
let cell_n_v = v(drain_n)
let vcn_v = v(vcn)
let drain_p_v = v(cells) - v(tail_p)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vswn_v = v(vswn)
let vswp_v = v(vswp)
let supply_ua = 1e6 * abs(i(vdd))
* the sizing report's budget: the pass device and its copy, and 80 uA for the amplifiers, buffers and replicas
let supply_margin_ua = 1e6 * (2 * ideal_reference + 80u) - supply_ua
let current_before = abs(i(vgm))
print r_unit_ohm iref_error_pct unit_n_error_pct unit_p_error_pct pmos_nmos drain_n_v cell_n_v drain_p_v
print vbn_v vbp_v vswn_v vswp_v vcn_v supply_ua supply_margin_ua
alter vstep dc = 1m
op
let gm_cell_s = (abs(i(vgm)) - op1.current_before) / 1m
print gm_cell_s
alter vstep dc = 0

* loop gains from the closed loops, whose inverting inputs are wired to the nodes they regulate: T = H / (1 - H)
ac dec 20 100 1g
let loop = (v(xdut.reference) / v(vref)) / (1 - v(xdut.reference) / v(vref))
let loop_magnitude = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac reference_ugf when loop_magnitude=1 fall=1
meas ac reference_phase find loop_phase at=reference_ugf
let rail_n = (v(xdut.replica_n) / v(xdut.reference39)) / (1 - v(xdut.replica_n) / v(xdut.reference39))
let rail_n_magnitude = mag(rail_n)
let rail_n_phase = 180 / pi * cph(rail_n)
meas ac vswn_ugf when rail_n_magnitude=1 fall=1
meas ac vswn_phase find rail_n_phase at=vswn_ugf
let rail_c = (v(xdut.replica_drain) / v(xdut.reference27)) / (1 - v(xdut.replica_drain) / v(xdut.reference27))
let rail_c_magnitude = mag(rail_c)
let rail_c_phase = 180 / pi * cph(rail_c)
meas ac vcn_ugf when rail_c_magnitude=1 fall=1
meas ac vcn_phase find rail_c_phase at=vcn_ugf
let loop_gain_db = db(loop_magnitude[0])
let pm_deg = 180 + reference_phase
let ugf_mhz = reference_ugf / 1e6
let vswn_pm_deg = 180 + vswn_phase
let vswn_ugf_mhz = vswn_ugf / 1e6
let vcn_pm_deg = 180 + vcn_phase
let vcn_ugf_mhz = vcn_ugf / 1e6
print loop_gain_db pm_deg ugf_mhz vswn_pm_deg vswn_ugf_mhz vcn_pm_deg vcn_ugf_mhz

* the VSWP loop, driven from VDD, which moves its target one to one
alter vref acmag = 0
alter vdd acmag = 1
ac dec 20 100 1g
let rail_p = (v(xdut.replica_p) / v(xdut.target_p)) / (1 - v(xdut.replica_p) / v(xdut.target_p))
let rail_p_magnitude = mag(rail_p)
let rail_p_phase = 180 / pi * cph(rail_p)
meas ac vswp_ugf when rail_p_magnitude=1 fall=1
meas ac vswp_phase find rail_p_phase at=vswp_ugf
let vswp_pm_deg = 180 + vswp_phase
let vswp_ugf_mhz = vswp_ugf / 1e6
print vswp_pm_deg vswp_ugf_mhz

* noise of VBN, which python3 -m ammonite_ramp.bias noise refers to OUT through the cells on at code 510
noise v(vbn) vref dec 20 1k 1g
* the spectrum is the plot before the integrated one that the analysis leaves current
setplot previous
wrdata spectrum.txt onoise_spectrum
.endc
.end
