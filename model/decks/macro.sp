Azune macro intervals at one tail for the model comparison

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/azune.spice"
.include "@ROOT@/benches/nominal.inc"
.include "@ROOT@/benches/inputs.inc"
.include "@ROOT@/benches/macro.inc"

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8
iref_tail ref_tail 0 {@TAIL@}
iref_leak ref_leak 0 {leak_reference}
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)

* The tail as a number for the run length
vtail_level tail_level 0 {@TAIL@}

.control
set num_threads=1
save v(xdut.spike) v(tail_level) v(vdd_n)

* Twelve intervals of a neuron with 80 fC a spike, 1.5 nA of loss and 5 us
* of spike time, so the eleventh spike is in the run at any live rate.
op
let tail = v(tail_level)
let stop = 1e-6 + 12 * (80e-15 / (tail - 1.5e-9) + 5e-6)
tran 100n $&stop

* Spikes three to eleven, on spike at half rail
let half = v(vdd_n)[0] / 2
meas tran t_first when v(xdut.spike)=$&half rise=3
meas tran t_last when v(xdut.spike)=$&half rise=11
let interval_us = (t_last - t_first) / 8 * 1e6
echo "interval_us $&interval_us"
.endc

.end
