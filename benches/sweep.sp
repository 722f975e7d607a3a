Azune firing rate over ten tail currents from 2 to 40 nA

.include "$ROOT/benches/testbench.inc"

.param tail_step = 2n
.param sweep_stride = 1
.csparam sweep_stride = {sweep_stride}

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

iref_tail ref_tail 0 {tail_step}
* syn_in starts at the rail, so the pair splits the tail and the run starts
* at rest rather than at the oscillator's unstable DC point. Its fall at
* 1 us starts the neuron.
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
iref_leak ref_leak 0 {leak_reference}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STEPS
* Each run lasts ten intervals of a neuron with 130 fC a spike, 0.5 nA of
* loss and 4 us of spike time, so a healthy step shows ten spikes or more and
* a neuron twice as slow still shows the six that the measurement asks for.
* A stride of 9 runs only the 2 nA and 40 nA ends, written as files 0 and 1.
let step = 0
let file_index = 0
while step < 10
  let tail = 2e-9 * 20^(step/9)
  let stop = 10 * (130e-15 / (tail - 0.5e-9) + 4e-6)
  alterparam tail_step = $&tail
  reset
  tran 100n $&stop

  let spike = v(xdut.spike)
  let spike_out = v(out)
  let itail = vtail_meter#branch
  set file = sweep_{$&file_index}.dat
  wrdata $file spike spike_out itail
  destroy all
  let step = step + sweep_stride
  let file_index = file_index + 1
end
.endc

.end
