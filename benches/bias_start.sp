bias block start-up: an operating point begun with no current anywhere, then the supply ramped from 0 in 10 us

.param vdd=1.5
.param vref=0.5

* the operating point takes the DC value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vref 0 {vref}
xdut vdd 0 vref vbn vbp vswn vswp vcn bias

* the state without current: pass device off, bias generator, diode, VBN and rails at 0; the transient's uic
* ignores these
.nodeset v(xdut.gate)={vdd} v(xdut.reference)=0 v(xdut.nb)=0 v(xdut.pb)={vdd} v(vbn)=0 v(xdut.diode)=0 v(vswn)=0 v(vswp)=0 v(vcn)=0

.control
set num_threads=1
op
let start_op_error_pct = 100 * abs(v(xdut.reference) / v(vref) - 1)
print start_op_error_pct
let final_reference = v(xdut.reference)
let final_vbn = v(vbn)
let final_vswn = v(vswn)
set reference_op = "$&final_reference"
set vbn_op = "$&final_vbn"
set vswn_op = "$&final_vswn"

* every node at 0 V when the supply starts, errors against the operating point above
tran 10n 60u uic
meas tran reference_20us find v(xdut.reference) at=20u
meas tran vbn_20us find v(vbn) at=20u
meas tran vbn_60us find v(vbn) at=60u
meas tran vswn_20us find v(vswn) at=20u
let start_error_pct = 100 * abs(reference_20us / $reference_op - 1)
let vbn_20us_mv = 1000 * abs(vbn_20us - $vbn_op)
let vbn_60us_mv = 1000 * abs(vbn_60us - $vbn_op)
let vswn_20us_mv = 1000 * abs(vswn_20us - $vswn_op)
print start_error_pct vbn_20us_mv vbn_60us_mv vswn_20us_mv
.endc
.end
