Azune shifter and buffer block testbench

* SUPPLIES
vio vio 0 {vdd_io}
vn vn 0 {vdd}

* STIMULUS
* Spike pulses (start, width): 3u 1u settling; 10u 20u 30u 40u 1u at 100 kHz; 45u 50u
* 100u 600n at 5 us and 50 us intervals; 60u 62u 1u with a 1 us low phase between them,
* counted apart in pulses_missed_low; 105u 110u 150n, counted apart in pulses_missed_150.
* na_gate is low while spike is high. Its source steps are placed lead ahead of each
* spike and shortened by skew, so the schedule holds on spike at every corner.
.param lead = 0
.param skew = 0
.param low_long = {max(1u - skew, 10n)}
.param low_mid = {max(600n - skew, 10n)}
.param low_short = {max(150n - skew, 10n)}
vsource source 0 pwl(0 {vdd}
+ {3u - lead} {vdd}  {3u - lead + 5n} 0  {3u - lead + low_long} 0  {3u - lead + low_long + 5n} {vdd}
+ {10u - lead} {vdd}  {10u - lead + 5n} 0  {10u - lead + low_long} 0  {10u - lead + low_long + 5n} {vdd}
+ {20u - lead} {vdd}  {20u - lead + 5n} 0  {20u - lead + low_long} 0  {20u - lead + low_long + 5n} {vdd}
+ {30u - lead} {vdd}  {30u - lead + 5n} 0  {30u - lead + low_long} 0  {30u - lead + low_long + 5n} {vdd}
+ {40u - lead} {vdd}  {40u - lead + 5n} 0  {40u - lead + low_long} 0  {40u - lead + low_long + 5n} {vdd}
+ {45u - lead} {vdd}  {45u - lead + 5n} 0  {45u - lead + low_mid} 0  {45u - lead + low_mid + 5n} {vdd}
+ {50u - lead} {vdd}  {50u - lead + 5n} 0  {50u - lead + low_mid} 0  {50u - lead + low_mid + 5n} {vdd}
+ {60u - lead} {vdd}  {60u - lead + 5n} 0  {60u - lead + low_long} 0  {60u - lead + low_long + 5n} {vdd}
+ {62u - lead} {vdd}  {62u - lead + 5n} 0  {62u - lead + low_long} 0  {62u - lead + low_long + 5n} {vdd}
+ {100u - lead} {vdd}  {100u - lead + 5n} 0  {100u - lead + low_mid} 0  {100u - lead + low_mid + 5n} {vdd}
+ {105u - lead} {vdd}  {105u - lead + 5n} 0  {105u - lead + low_short} 0  {105u - lead + low_short + 5n} {vdd}
+ {110u - lead} {vdd}  {110u - lead + 5n} 0  {110u - lead + low_short} 0  {110u - lead + low_short + 5n} {vdd} )

* na_gate SOURCE
* The extracted core's na_gate at slow 0.36 V follows vmem and takes 1.6 us to fall
* and 0.7 us to rise (10-90%). A source that slow cannot make the 600 ns pulses or
* the 1 us low phase on spike, so 1 MOhm into the net's wire load gives edges of about
* 90 ns and the spike edges are set by the inverter copies themselves.
rsource source na_gate 1meg
cna_gate_vdd na_gate vn 8.2f
cna_gate_vss na_gate 0 21f $ with the couplings to vmem, k_drive and the chain's inner nets

* SPIKE INVERTERS
* Copies of the core's spike and spike_b inverters, with xsb_n as its two drawn fingers
xs_p spike na_gate vn na_gate sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_n spike na_gate 0 na_gate sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb_p spike_b spike vn vn sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb_n1 0 spike spike_b spike sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsb_n2 spike_b spike 0 spike sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.435 as=0.87 pd=3.29 ps=6.58

* WIRE LOADS
* As extracted in the core, then the route to the shifter
cspike_vdd spike vn 5.1f
cspike_vss spike 0 2.2f
cspike_na_gate spike na_gate 1.7f
cspike_spike_b spike spike_b 0.66f
cspike_b_vdd spike_b vn 1.2f
cspike_b_vss spike_b 0 0.8f
cspike_b_na_gate spike_b na_gate 0.34f
croute_spike spike 0 5f $ about 50 um to the shifter
croute_spike_b spike_b 0 5f $ about 50 um to the shifter

* DEVICE UNDER TEST
xsh vn vio 0 spike spike_b ibias_leak ls_out azune_shifter

* LEAK REFERENCE
* The leak cell carries the bench's 1.2 nA reference, as in the macro, and its
* output returns to the neuron rail.
iref_leak vn ibias_leak 1.2n
xleak 0 ibias_leak vn azune_leak
xbuf vio 0 ls_out spike_out azune_buffer

* LOAD
xload spike_out 0 0 vio vio load_y sky130_fd_sc_hd__inv_1
cload spike_out 0 10f

* The tighter tolerances make the step control resolve the sub-ns output edges while
* the maximum step stays at 20 ns over the whole run.
.options reltol=1e-4 trtol=0.5

.control
set num_threads=1

* SCHEDULE ON SPIKE
* The settling pulse is run alone twice, and its spike edges give the lead of the
* na_gate source and, by a secant step, its skew. At slow a 1 us spike does not swing
* fully, so its width is not linear in the skew.
tran 20n 5.5u
let vhalf = v(vn)[0]/2
meas tran cal_rise when v(spike)=$&vhalf rise=1 from=2u to=5.5u
meas tran cal_fall when v(spike)=$&vhalf fall=1 from=2u to=5.5u
let lead = cal_rise - 3e-6
let miss = cal_fall - cal_rise - 1e-6
set lead = "$&lead"
set first_miss = "$&miss"
alterparam lead = $lead
alterparam skew = $first_miss
reset

tran 20n 5.5u
let vhalf = v(vn)[0]/2
meas tran cal_rise when v(spike)=$&vhalf rise=1 from=2u to=5.5u
meas tran cal_fall when v(spike)=$&vhalf fall=1 from=2u to=5.5u
let miss = cal_fall - cal_rise - 1e-6
let skew = $first_miss
if abs(miss - $first_miss) > 1e-9
  let skew = $first_miss - miss*$first_miss/(miss - $first_miss)
end
set skew = "$&skew"
alterparam skew = $skew
reset

tran 20n 115u

let vio0 = v(vio)[0]
let vn0 = v(vn)[0]
let vhalf = vn0/2
let ohalf = vio0/2
let o10 = 0.1*vio0
let o90 = 0.9*vio0

* DELAYS AND EDGES
let drise_max = -1e9
let dfall_max = -1e9
let dfallb_max = -1e9
let rise_max = 0
let fall_max = 0
let nfail = 0
foreach tp 10 20 30 40 45 50 100
  let ta = ($tp - 0.2)*1e-6
  let tb = ($tp + 3.5)*1e-6
  let ts = -1
  let tsf = -1
  let tsb = -1
  let to = -1
  let tof = -1
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran ts when v(spike)=$&vhalf rise=1 from=$&ta to=$&tb
  meas tran tsf when v(spike)=$&vhalf fall=1 from=$&ta to=$&tb
  meas tran tsb when v(spike_b)=$&vhalf rise=1 from=$&ta to=$&tb
  meas tran to when v(spike_out)=$&ohalf rise=1 from=$&ta to=$&tb
  meas tran tof when v(spike_out)=$&ohalf fall=1 from=$&ta to=$&tb
  meas tran r10 when v(spike_out)=$&o10 rise=1 from=$&ta to=$&tb
  meas tran r90 when v(spike_out)=$&o90 rise=1 from=$&ta to=$&tb
  meas tran f90 when v(spike_out)=$&o90 fall=1 from=$&ta to=$&tb
  meas tran f10 when v(spike_out)=$&o10 fall=1 from=$&ta to=$&tb
  if ts < 0 or tsf < 0 or to < 0 or tof < 0 or r10 < 0 or r90 < 0 or f90 < 0 or f10 < 0
    let nfail = nfail + 1
  else
    let d = (to - ts)*1e9
    if d > drise_max
      let drise_max = d
    end
    let d = (tof - tsf)*1e9
    if d > dfall_max
      let dfall_max = d
    end
    let d = (r90 - r10)*1e9
    if d > rise_max
      let rise_max = d
    end
    let d = (f10 - f90)*1e9
    if d > fall_max
      let fall_max = d
    end
  end
  if tsb > 0 and tof > 0
    let d = (tof - tsb)*1e9
    if d > dfallb_max
      let dfallb_max = d
    end
  end
end

* OUTPUT PULSE COUNT
* Rising crossings of vdd_io/2 are counted in a window after each input pulse. An empty
* window is a miss, and a second pulse in a window or a pulse outside all windows is extra.
let ov = v(spike_out) gt ohalf
let n1 = length(ov) - 1
let n2 = length(ov) - 2
let oa = ov[0,$&n2]
let ob = ov[1,$&n1]
let te = time[1,$&n1]
let edge = ob and not oa
let nedge = mean(edge)*length(edge)
let w1 = mean(edge*(te ge 3e-6)*(te lt 7e-6))*length(edge)
let w2 = mean(edge*(te ge 10e-6)*(te lt 14e-6))*length(edge)
let w3 = mean(edge*(te ge 20e-6)*(te lt 24e-6))*length(edge)
let w4 = mean(edge*(te ge 30e-6)*(te lt 34e-6))*length(edge)
let w5 = mean(edge*(te ge 40e-6)*(te lt 44e-6))*length(edge)
let w6 = mean(edge*(te ge 45e-6)*(te lt 48.6e-6))*length(edge)
let w7 = mean(edge*(te ge 50e-6)*(te lt 53.6e-6))*length(edge)
let w8 = mean(edge*(te ge 100e-6)*(te lt 103.6e-6))*length(edge)
let w9 = mean(edge*(te ge 60e-6)*(te lt 62e-6))*length(edge)
let w10 = mean(edge*(te ge 62e-6)*(te lt 65.6e-6))*length(edge)
let ws1 = mean(edge*(te ge 105e-6)*(te lt 108e-6))*length(edge)
let ws2 = mean(edge*(te ge 110e-6)*(te lt 115e-6))*length(edge)
let wall = w1+w2+w3+w4+w5+w6+w7+w8
let pm = (w1 eq 0)+(w2 eq 0)+(w3 eq 0)+(w4 eq 0)+(w5 eq 0)+(w6 eq 0)+(w7 eq 0)+(w8 eq 0)
let pm = pm + (w1 gt 1)*(w1-1)+(w2 gt 1)*(w2-1)+(w3 gt 1)*(w3-1)+(w4 gt 1)*(w4-1)
let pm = pm + (w5 gt 1)*(w5-1)+(w6 gt 1)*(w6-1)+(w7 gt 1)*(w7-1)+(w8 gt 1)*(w8-1)
let pm = pm + (nedge - wall - w9 - w10 - ws1 - ws2)
let pm = floor(pm + 0.5)
let pms = (ws1 eq 0)+(ws2 eq 0)+(ws1 gt 1)*(ws1-1)+(ws2 gt 1)*(ws2-1)
let pms = floor(pms + 0.5)
let pml = (w9 eq 0)+(w10 eq 0)+(w9 gt 1)*(w9-1)+(w10 gt 1)*(w10-1)
let pml = floor(pml + 0.5)

* SPIKE IN THE PAIR AND THE SHORT PULSES
* The low phase and the 150 ns widths are read back from spike, because a driver at
* slow may not swing it fully in that time.
let dt = time[1,$&n1] - time[0,$&n2]
let t0 = time[0,$&n2]
let spike_high = (v(spike)[0,$&n2] gt vhalf)*dt
let spike_low = (v(spike)[0,$&n2] le vhalf)*dt
let low_ns = mean(spike_low*(t0 ge 60.5e-6)*(t0 lt 62.5e-6))*length(dt)*1e9
let width_first = mean(spike_high*(t0 ge 104.5e-6)*(t0 lt 107e-6))*length(dt)*1e9
let width_second = mean(spike_high*(t0 ge 109.5e-6)*(t0 lt 112e-6))*length(dt)*1e9
let width_150 = width_first
if width_second < width_first
  let width_150 = width_second
end
meas tran peak_b max v(spike_b) from=61u to=62u
let low_b_mv = peak_b*1e3

* POWER
meas tran iio avg i(vio) from=20u to=40u
meas tran inn avg i(vn) from=20u to=40u
let io_nw = -iio*vio0*1e9
let drv_nw = -inn*vn0*1e9

* An unmeasured pulse must not pass as a small delay
if nfail > 0
  let drise_max = 1e9
  let dfall_max = 1e9
  let rise_max = 1e9
  let fall_max = 1e9
end

* FIGURES
echo delay_rise_ns = $&drise_max
echo delay_fall_ns = $&dfall_max
echo rise_ns = $&rise_max
echo fall_ns = $&fall_max
echo io_nw = $&io_nw
echo pulses_missed = $&pm
echo delay_fall_b_ns = $&dfallb_max
echo pulses_missed_150 = $&pms
echo pulses_missed_low = $&pml
echo drv_vdd_n_nw = $&drv_nw
echo delay_unmeasured = $&nfail
echo low_phase_ns = $&low_ns
echo low_spike_b_mv = $&low_b_mv
echo width_150_ns = $&width_150
.endc
.end
