Azune synapse output current into a held membrane against syn_in - syn_ref

.include "$ROOT/benches/nominal.inc"
.include "$ROOT/cells/azune_core.spice"

* SUPPLIES
vneuron vdd_n 0 {vdd}
vbench vbench 0 1.8

* TAIL MIRROR
* The same pfet_01v8 mirror on the bench supply as in the other benches.
iref_tail ref_tail 0 {tail_nominal}
xtail_diode ref_tail ref_tail vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out tail_meter ref_tail vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail_meter tail_meter syn_tail 0

* SYNAPSE INPUTS
* syn_ref sits at half of vdd_n and syn_in sweeps from vss to vdd_n, so both gates
* stay inside the rail that drives them. At the ends of the span of +-vdd_n/2 the
* output is 95 to 98% of the tail sourced and 87 to 92% sunk over the corners, which
* is near enough to the plateaus. The other benches hold the inputs twice as far
* apart (syn_in at vss, syn_ref at vdd_n).
vsyn_ref syn_ref_source 0 {vdd/2}
vsyn_in syn_in_source 0 {vdd/2}
rsyn_in syn_in_source syn_in 10k
rsyn_ref syn_ref_source syn_ref 10k

* HELD MEMBRANE
* vmem at a quarter of vdd_n lies between the reset level near vss and the upper
* trip, so the chain rests and M_k is off, and the mirror's output device has about
* four kT/q of drain voltage. The source then carries the synapse's output, with
* only the zero-gate currents of M_na and M_k beside it. The leak block is left out.
* At fast the pair's common node sits only a few mV above vmem at full steering,
* so part of the tail returns through the reference side at that end of the sweep.
vhold vmem 0 {vdd/4}
.nodeset v(spike)=0 v(k_gate)=0

* CORE
.csparam rail = {vdd}
xcore vdd_n 0 syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core

.control
set num_threads=1
let step = rail / 200
dc vsyn_in 0 $&rail $&step

let difference = v(syn_in) - v(syn_ref)
let i_out = i(vhold)
let itail = vtail_meter#branch
let tail_node = v(syn_tail)
set wr_singlescale
set wr_vecnames
wrdata synapse.dat difference i_out itail tail_node

* CHAIN AT REST
* A chain that has tripped puts M_k on vmem, so the curve would not be the synapse.
let half = rail / 2
meas dc spike_max max v(spike)
meas dc kgate_max max v(k_gate)
if spike_max > half
  echo "synapse: spike is high with vmem held, the chain is not at rest"
  quit 1
end

* FIGURES
let middle = rail / 2
let last = length(i_out) - 1
let i_low = i_out[0]
let i_high = i_out[$&last]
let syn_tail_mv = tail_node[0] * 1e3
meas dc tail_mid find itail at=$&middle
let conductance = deriv(i_out)
meas dc slope find conductance at=$&middle
meas dc balance when i_out=0
let i_full_na = i_low * 1e9
let i_opposite_na = i_high * 1e9
let tail_na = tail_mid * 1e9
let steering_pct = 100 * i_low / tail_mid
let slope_ns = slope * 1e9
let offset_mv = (balance - middle) * 1e3
let kgate_max_mv = kgate_max * 1e3
echo "i_full_na = $&i_full_na"
echo "i_opposite_na = $&i_opposite_na"
echo "tail_na = $&tail_na"
echo "steering_pct = $&steering_pct"
echo "slope_ns = $&slope_ns"
echo "offset_mv = $&offset_mv"
echo "kgate_max_mv = $&kgate_max_mv"
echo "syn_tail_mv = $&syn_tail_mv"
.endc

.end
