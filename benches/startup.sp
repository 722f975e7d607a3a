Azune first spike after both rails ramp up in 10 us, with the bias references already up

.include "$ROOT/benches/nominal.inc"
.include "$ROOT/benches/testbench.inc"

vneuron vdd_n 0 pwl(0 0 10u {vdd})
vio vdd_io 0 pwl(0 0 10u {vdd_io})

* BIAS REFERENCES
* The bench supply and both references are up before the rails, as from a
* bias block on an always-on supply, so the shared mirrors start settled at
* the currents the other benches see. Ramped with the rails, the leak
* mirror's 64 um2 gate slews on 1.2 nA alone and settles about 200 us later,
* long after the first spike.
vbench vbench 0 1.8
iref_tail ref_tail 0 {tail_nominal}
iref_leak ref_leak 0 {leak_reference}

vsyn_in syn_in_source 0 0

.control
set num_threads=1
tran 100n 160u

let spike_out = v(out)
let ileak = vleak_meter#branch
set wr_singlescale
set wr_vecnames
wrdata startup.dat spike_out ileak
.endc

.end
