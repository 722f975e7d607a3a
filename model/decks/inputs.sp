Azune synaptic and leak currents into vmem at one tail

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/nominal.inc"
.include "@ROOT@/benches/inputs.inc"

xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core
xleak 0 ibias_leak vmem azune_leak

vneuron vdd_n 0 {vdd}
vbench vbench 0 1.8
iref_tail ref_tail 0 {@TAIL@}
iref_leak ref_leak 0 {leak_reference}
vsyn_in syn_in_source 0 0

* Both branches held off, as between spikes
vmem vmem 0 0
vk k_gate 0 0
vna xcore.na_gate 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vmem @VMEM_SWEEP@
let vmem = v(vmem)
let current = i(vmem)
wrdata inputs.dat vmem current
.endc

.end
