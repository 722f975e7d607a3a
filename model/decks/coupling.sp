Azune charge coupled into vmem by the potassium gate and the chain's release

.include "@HEADER@"
.include "@NETLIST@"

xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core

vneuron vdd_n 0 {vdd}
itail syn_tail 0 0
vsyn_in syn_in 0 {vdd}
vsyn_ref syn_ref 0 {vdd}

* vmem held at vss, where M_k carries no current whatever its gate does.
* First a small signal on k_gate at several levels, with the Schmitt output
* high. Then the Schmitt output rises in 50 ns, as at the release, with
* k_gate held low. Its swing also moves k_drive and the Schmitt pull-down
* bodies.
vmem vmem 0 0
vk k_gate 0 dc 0 ac 1
vna xcore.na_gate 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 3u 0 3.05u {vdd})

.control
set num_threads=1
foreach level @KGATE_LEVELS@
  alter vk dc = $level
  ac lin 1 1meg 1meg
  let capacitance = imag(i(vmem)) / (2 * pi * 1e6)
  echo "coupling $level $&capacitance"
  destroy all
end

* The release charge less the leakage, taken at its level before the step
* for the first half of the 50 ns ramp and at its level after for the rest
alter vk dc = 0
tran 1n 4u
meas tran total integ i(vmem) from=3u to=3.4u
meas tran before find i(vmem) at=2.99u
meas tran after find i(vmem) at=3.4u
let charge = total - before * 25e-9 - after * 375e-9
echo "release $&charge"
.endc

.end
