Azune at rest with no tail current

.include "$ROOT/benches/testbench.inc"

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

iref_tail ref_tail 0 0
iref_leak ref_leak 0 {leak_reference}
vsyn_in syn_in_source 0 0

.control
set num_threads=1
tran 100n 200u

* POTASSIUM GATE AT REST
meas tran kgate_rest_v max v(xdut.k_gate) from=50u to=200u
let kgate_rest_mv = kgate_rest_v * 1000
echo kgate_rest_mv = $&kgate_rest_mv

let spike = v(xdut.spike)
set wr_singlescale
set wr_vecnames
wrdata rest.dat spike
.endc

.end
