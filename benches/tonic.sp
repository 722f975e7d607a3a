Azune tonic firing at the nominal tail

.include "$ROOT/benches/nominal.inc"
.include "$ROOT/benches/testbench.inc"

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

iref_tail ref_tail 0 {tail_nominal}
* syn_in starts at the rail, so the pair splits the tail and the run starts
* at rest rather than at the oscillator's unstable DC point. Its fall at
* 1 us starts the neuron.
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
iref_leak ref_leak 0 {leak_reference}

.control
set num_threads=1
tran 100n 300u

let vmem = v(xdut.vmem)
let spike = v(xdut.spike)
let spike_out = v(out)
set wr_singlescale
set wr_vecnames
wrdata tonic.dat vmem spike spike_out
.endc

.end
