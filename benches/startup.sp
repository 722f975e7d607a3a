Azune first spike after both rails and the bias references ramp up in 10 us

.include "$ROOT/benches/nominal.inc"
.include "$ROOT/benches/testbench.inc"

vneuron vdd_n 0 pwl(0 0 10u {vdd})
vio vdd_io 0 pwl(0 0 10u {vdd_io})
vbench vbench 0 pwl(0 0 10u 1.8)

iref_tail ref_tail 0 pwl(0 0 10u {tail_nominal})
iref_leak ref_leak 0 pwl(0 0 10u {leak_reference})
vsyn_in syn_in_source 0 0

.control
set num_threads=1
tran 100n 160u

let spike_out = v(out)
set wr_singlescale
set wr_vecnames
wrdata startup.dat spike_out
.endc

.end
