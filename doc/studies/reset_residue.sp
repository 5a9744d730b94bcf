reset residue of the ramp on its load network, ideal current steps

* the four units reset 5 ns apart, 255 LSB each, and code 1 follows 5 ns after the last
* every step reaches the load 1 ns after its clock edge, the clock path of the plan at ss_hot_low
.param lsb=600n
.param rth=820
.param cload=2.6p
.param latency=1n

vth th 0 0
.ic v(out)={-1020*lsb*rth}
rth th out {rth}
cload out 0 {cload}
ireset0 out 0 pwl(0 {1020*lsb} {latency} {1020*lsb} {latency+10p} {765*lsb})
ireset1 out 0 pwl(0 0 {5n+latency} 0 {5n+latency+10p} {-255*lsb})
ireset2 out 0 pwl(0 0 {10n+latency} 0 {10n+latency+10p} {-255*lsb})
ireset3 out 0 pwl(0 0 {15n+latency} 0 {15n+latency+10p} {-255*lsb})
icode1 out 0 pwl(0 0 {20n+latency} 0 {20n+latency+10p} {lsb})
icode2 out 0 pwl(0 0 {25n+latency} 0 {25n+latency+10p} {lsb})

.control
set num_threads=1
tran 5p 40n uic
let lsb_v = 600n * 820
meas tran v_code1 find v(out) at=25n
meas tran v_code2 find v(out) at=30n
let residue_code1_lsb = (v_code1 - (-1 * lsb_v)) / lsb_v
let residue_code2_lsb = (v_code2 - (-2 * lsb_v)) / lsb_v
print residue_code1_lsb residue_code2_lsb
.endc
.end
