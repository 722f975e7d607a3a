Azune membrane noise current near the upper trip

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

* vmem held below the upper trip in the chain's resting state. The holding
* source's current, turned into a voltage at 1 V/A, is the noise current
* that the devices put on the membrane.
vhold vmem 0 dc @LEVEL@ ac 1
hmeter meter 0 vhold 1
.nodeset v(xcore.na_gate)={vdd} v(k_gate)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MEMBRANE
noise v(meter) vhold dec 10 1k 100meg
setplot noise1
let frequency_hz = frequency
let current_density = onoise_spectrum
wrdata noise.dat current_density

* POTASSIUM GATE
* The same run at k_gate shows what the poly resistor adds there. Its
* integrated noise is in the second run's summary plot.
noise v(k_gate) vhold dec 10 1k 100meg 1
setplot noise4
let body = onoise_total_r.xcore.@RESISTOR@.x0.rbody_thermal
let head = onoise_total_r.xcore.@RESISTOR@.x0.rhead_thermal
echo "resistor $&body $&head $&onoise_total"
.endc

.end
