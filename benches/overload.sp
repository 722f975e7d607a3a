Azune output under a synaptic overload, tails stepped from 40 to 200 nA

.include "$ROOT/benches/testbench.inc"

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

* STEPS
* 40, 80, 120 and 200 nA for 60 us each, about 14 spikes at 40 nA at slow,
* 0.36 V, the slowest corner and supply there. Each step rises in 100 ns.
iref_tail ref_tail 0 pwl(0 40n 61u 40n 61.1u 80n 121u 80n 121.1u 120n 181u 120n 181.1u 200n)
* syn_in starts at the rail, so the pair splits the tail and the run starts
* at rest rather than at the oscillator's unstable DC point. Its fall at
* 1 us starts the neuron.
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
iref_leak ref_leak 0 {leak_reference}

.control
set num_threads=1
tran 100n 241u

let spike = v(xdut.spike)
let spike_out = v(out)
let itail = vtail_meter#branch
set wr_singlescale
set wr_vecnames
wrdata overload.dat spike spike_out itail
.endc

.end
