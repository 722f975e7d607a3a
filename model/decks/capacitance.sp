Azune membrane capacitance from small-signal runs below the upper trip

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/nominal.inc"
.include "@ROOT@/benches/inputs.inc"

xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core
xleak 0 ibias_leak vmem azune_leak

vneuron vdd_n 0 {vdd}
vbench vbench 0 1.8
iref_tail ref_tail 0 {tail_nominal}
iref_leak ref_leak 0 {leak_reference}
vsyn_in syn_in_source 0 0

vmem vmem 0 dc 0 ac 1
* Between the trips the chain holds either state, so each operating point
* starts from the one it has while vmem charges, and the Schmitt output is
* printed with the result to show the state it found.
.nodeset v(xcore.na_gate)={vdd} v(k_gate)=0

.control
set num_threads=1
foreach level @VMEM_LEVELS@
  alter vmem dc = $level
  op
  let schmitt = v(xcore.na_gate)
  set schmitt = $&schmitt
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(vmem)) / (2 * pi * 1e6)
  echo "capacitance $level $&capacitance $schmitt"
  destroy all
end
.endc

.end
