Azune potassium and sodium branch currents against vmem and their gates

.include "@HEADER@"
.include "@NETLIST@"

xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core

vneuron vdd_n 0 {vdd}
* The synapse carries no tail, so its pair and mirror are off
itail syn_tail 0 0
vsyn_in syn_in 0 {vdd}
vsyn_ref syn_ref 0 {vdd}

vmem vmem 0 0
vk k_gate 0 0
* Held Schmitt output: at vdd the sodium branch and the bypass are off and
* k_drive is low, at 0 both are on.
vna xcore.na_gate 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POTASSIUM BRANCH
dc vmem @VMEM_SWEEP@ vk @KGATE_SWEEP@
let vmem = v(vmem)
let k_gate = v(k_gate)
let current = i(vmem)
wrdata potassium.dat vmem k_gate current
destroy all

* SODIUM BRANCH
alter vk dc = 0
dc vmem @VMEM_SWEEP@ vna @GATE_SWEEP@
let vmem = v(vmem)
let na_gate = v(xcore.na_gate)
let current = i(vmem)
wrdata sodium.dat vmem na_gate current
destroy all
.endc

.end
