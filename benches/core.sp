Azune core phases of one steady spike at a fixed tail

.include "$ROOT/benches/testbench.inc"

.param core_tail = 40n

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

iref_tail ref_tail 0 {core_tail}
* syn_in starts at the rail and falls at 1 us, as in the sweep
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
iref_leak ref_leak 0 {leak_reference}

* The tail as a number for the run length, on a node of its own
vtail_level tail_level 0 {core_tail}

.control
set num_threads=1

* M_k current, summed over its fingers
save v(tail_level) v(vdd_n) v(xdut.vmem) v(xdut.k_gate) v(xdut.spike) v(xdut.xcore.na_gate) vtail_meter#branch
save @m.xdut.xcore.xmembrane.xk1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xmembrane.xk2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xleak.xout.msky130_fd_pr__nfet_01v8_lvt[id]
* M_na current into vmem, negative while vmem is above vdd_n
save @m.xdut.xcore.xmembrane.xna.msky130_fd_pr__pfet_01v8_lvt[id]

* RUN
* Five intervals of a neuron with 80 fC a spike, 1.5 nA of loss and 3 us of
* spike time, so the fourth spike is in the run at any live rate.
op
let tail = v(tail_level)
let stop = 1e-6 + 5 * (80e-15 / (tail - 1.5e-9) + 5e-6)
tran 20n $&stop

let vmem = v(xdut.vmem)
let spike = v(xdut.spike)
let schmitt = v(xdut.xcore.na_gate)
let ik = @m.xdut.xcore.xmembrane.xk1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xmembrane.xk2.msky130_fd_pr__nfet_01v8_lvt[id]
let itail = vtail_meter#branch
let ileak = @m.xdut.xleak.xout.msky130_fd_pr__nfet_01v8_lvt[id]
let ina = -@m.xdut.xcore.xmembrane.xna.msky130_fd_pr__pfet_01v8_lvt[id]
let half = v(vdd_n)[0] / 2

* SPIKE THREE
* Spikes are counted on spike at half rail. The trip and the release are
* taken where the Schmitt output na_gate leaves and regains 80% of the rail,
* because at fast it sags before it snaps and may not reach half rail.
let edge = v(vdd_n)[0] * 0.8
meas tran t_spike when spike=$&half rise=3
meas tran t_first when spike=$&half rise=2
meas tran t_next when spike=$&half rise=4
let t_before = t_spike - 0.5 * (t_spike - t_first)
meas tran t_trip when schmitt=$&edge fall=1 from=$&t_before
meas tran t_release when schmitt=$&edge rise=1 from=$&t_trip
meas tran tail_mean avg itail from=$&t_first to=$&t_next
meas tran leak_mean avg ileak from=$&t_first to=$&t_next
meas tran t_k when ik=$&tail_mean rise=1 from=$&t_trip
meas tran vmem_peak max vmem from=$&t_trip to=$&t_release
meas tran vmem_low min vmem from=$&t_trip to=$&t_next
meas tran na_trip find ina at=$&t_trip

* Reset ends when vmem has fallen 90% of the way from its peak to its lowest.
let reset_level = vmem_low + 0.1 * (vmem_peak - vmem_low)
meas tran t_reset when vmem=$&reset_level fall=1 from=$&t_trip
meas tran charge_k integ ik from=$&t_release to=$&t_next

* FIGURES
let trip_to_k_us = (t_k - t_trip) * 1e6
let reset_us = (t_reset - t_k) * 1e6
let release_us = (t_release - t_reset) * 1e6
let k_off_lost_us = charge_k / tail_mean * 1e6
let vmem_peak_mv = vmem_peak * 1e3
let vmem_low_mv = vmem_low * 1e3
let rate_khz = 2e-3 / (t_next - t_first)
let tail_na = tail_mean * 1e9
let charge_fc = ((tail_mean - leak_mean) * (t_next - t_release) - charge_k) * 1e15
let na_trip_na = na_trip * 1e9
echo "trip_to_k_us = $&trip_to_k_us"
echo "reset_us = $&reset_us"
echo "release_us = $&release_us"
echo "k_off_lost_us = $&k_off_lost_us"
echo "vmem_peak_mv = $&vmem_peak_mv"
echo "vmem_low_mv = $&vmem_low_mv"
echo "rate_khz = $&rate_khz"
echo "tail_na = $&tail_na"
echo "charge_fc = $&charge_fc"
echo "na_trip_na = $&na_trip_na"
.endc

.end
