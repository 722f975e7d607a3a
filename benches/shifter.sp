Azune shifter and buffer block testbench

* SUPPLIES
vio vio 0 {vdd_io}
vn vn 0 {vdd}

* STIMULUS
* Pulses (start, width): 3u 1u settling; 10u 20u 30u 40u 1u at 100 kHz; 45u 50u 100u 600n
* at 5 us and 50 us intervals; 60u 62u 1u with a 1 us low phase between them, counted
* apart in pulses_missed_low; 105u 110u 150n, counted apart in pulses_missed_150.
vsrcb srcb 0 pwl(
+ 0 {vdd}  3u {vdd}  3.005u 0  4.005u 0  4.01u {vdd}  10u {vdd}  10.005u 0  11.005u 0
+ 11.01u {vdd}  20u {vdd}  20.005u 0  21.005u 0  21.01u {vdd}  30u {vdd}  30.005u 0
+ 31.005u 0  31.01u {vdd}  40u {vdd}  40.005u 0  41.005u 0  41.01u {vdd}  45u {vdd}
+ 45.005u 0  45.605u 0  45.61u {vdd}  50u {vdd}  50.005u 0  50.605u 0  50.61u {vdd}
+ 60u {vdd}  60.005u 0  61.005u 0  61.01u {vdd}  62u {vdd}  62.005u 0  63.005u 0  63.01u {vdd}
+ 100u {vdd}  100.005u 0  100.605u 0  100.61u {vdd}  105u {vdd}  105.005u 0  105.155u 0
+ 105.16u {vdd}  110u {vdd}  110.005u 0  110.155u 0  110.16u {vdd} )

* INPUT DRIVERS
* spike comes from an lvt inverter and spike_b from a second one on spike, in the
* order the neuron's chain gives them, so the set and reset inputs never overlap
* with both pins high. Every device is 4 x (w=2 l=0.5) except the spike_b pull-up,
* because one w=2 device gives only about 17 nA (pfet) or 5 nA (nfet) at ss 0 C, and
* the shifter needs both edges of each pin.
xdpn1 spike srcb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpn2 spike srcb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpn3 spike srcb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpn4 spike srcb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp1 spike srcb vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp2 spike srcb vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp3 spike srcb vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp4 spike srcb vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn1 spike_b spike 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn2 spike_b spike 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn3 spike_b spike 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn4 spike_b spike 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp1 spike_b spike vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp2 spike_b spike vn vn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_spike spike 0 5f $ about 50 um from the neuron
cwire_spike_b spike_b 0 5f $ about 50 um from the neuron

* DEVICE UNDER TEST
xsh vio 0 spike spike_b ls_out azune_shifter
xbuf vio 0 ls_out spike_out azune_buffer

* LOAD
xload spike_out 0 0 vio vio load_y sky130_fd_sc_hd__inv_1
cload spike_out 0 10f

* The tighter tolerances make the step control resolve the sub-ns output edges while
* the maximum step stays at 20 ns over the whole run.
.options reltol=1e-4 trtol=0.5

.control
set num_threads=1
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
.endc
.end
