bias block start-up: the supply ramped from 0 in 10 us with every node at 0, and an operating point begun at 0

.param vdd=1.5
.param vref=0.5

* the operating point takes the DC value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vref 0 {vref}
xdut vdd 0 vref vbn vbp vswn vswp bias

.control
set num_threads=1
tran 10n 60u uic
meas tran reference_20us find v(xdut.reference) at=20u
meas tran reference_final find v(xdut.reference) at=60u
meas tran vbn_20us find v(vbn) at=20u
meas tran vbn_final find v(vbn) at=60u
meas tran vswn_20us find v(vswn) at=20u
meas tran vswn_final find v(vswn) at=60u
let start_error_pct = 100 * abs(reference_20us / reference_final - 1)
let vbn_start_mv = 1000 * abs(vbn_20us - vbn_final)
let vswn_start_mv = 1000 * abs(vswn_20us - vswn_final)
print start_error_pct vbn_start_mv vswn_start_mv

* an operating point from the state without current: no pass current, bias generator and rails at 0
op
let start_op_error_pct = 100 * abs(v(xdut.reference) / v(vref) - 1)
print start_op_error_pct
.endc

.nodeset v(xdut.gate)={vdd} v(xdut.reference)=0 v(xdut.nb)=0 v(xdut.pb)={vdd} v(vbn)=0 v(xdut.diode)=0 v(vswn)=0 v(vswp)=0
.end
