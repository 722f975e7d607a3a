Azune chain trips and potassium gate response to a slow vmem ramp

.include "@HEADER@"
.include "@NETLIST@"

xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core

vneuron vdd_n 0 {vdd}
itail syn_tail 0 0
vsyn_in syn_in 0 {vdd}
vsyn_ref syn_ref 0 {vdd}

* Slow ramps, up through the upper trip and down through the lower one,
* each over 40 us, give the static trips. A second rise at about the slope
* of the nominal tail, then a fall in 50 ns as fast as the potassium reset,
* give the chain's delay and the potassium gate's response after each trip.
vmem vmem 0 pwl(0 0 10u 0 50u {vdd} 60u {vdd} 100u 0 110u 0 120u {vdd} 130u {vdd} 130.05u 0 140u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vmem) v(xcore.na_gate) v(k_gate)
tran 5n 140u
let vmem = v(vmem)
let na_gate = v(xcore.na_gate)
let k_gate = v(k_gate)
wrdata chain.dat vmem na_gate k_gate
.endc

.end
