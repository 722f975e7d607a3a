Azune with the 1.8 V rail up first, the neuron rail over 1 ms, then a dip of the neuron rail

.include "$ROOT/benches/nominal.inc"
.include "$ROOT/benches/testbench.inc"

* The leak mirror is 4 um2 here, so it follows the reference's 1 ms ramp. At 64 um2
* its gate slews on the reference alone and the leak lags the ramp by about 200 us.
.param leak_mirror_w = 1 leak_mirror_l = 4

* SUPPLIES
* vdd_io rises in 10 us. vdd_n, the bench supply and both references then rise
* over 1 ms, as from a slow regulator. At 1.1 ms vdd_n dips to 0.1 V for 100 us,
* with 1 us edges, and the run goes on for 150 us after it.
vio vdd_io 0 pwl(0 0 10u {vdd_io})
vneuron vdd_n 0 pwl(0 0 10u 0 1010u {vdd} 1100u {vdd} 1101u 0.1 1201u 0.1 1202u {vdd})
vbench vbench 0 pwl(0 0 10u 0 1010u 1.8)

iref_tail ref_tail 0 pwl(0 0 10u 0 1010u {tail_nominal})
iref_leak ref_leak 0 pwl(0 0 10u 0 1010u {leak_reference})
vsyn_in syn_in_source 0 0

.control
set num_threads=1
tran 100n 1352u

let spike = v(xdut.spike)
let spike_out = v(out)
let vdd_n = v(vdd_n)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat spike spike_out vdd_n
.endc

.end
