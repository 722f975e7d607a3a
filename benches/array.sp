Azune four-neuron array with the synthesised event transmitter in cosimulation

.include "$ROOT/cells/azune_core.spice"
.include "$ROOT/cells/azune.spice"
.include "$ROOT/cells/azune_array4.spice"

.param leak_reference = 1.2n
* Four different tails, so that a swapped address shows as missing and
* extra events.
.param tail0 = 4.05n
.param tail1 = 7.6n
.param tail2 = 20n
.param tail3 = 40n
.param intervals = 5
.csparam tail_slowest = {tail0}
.csparam intervals = {intervals}

vneuron vdd_n 0 {vdd}
vio vdd_io 0 {vdd_io}
vbench vbench 0 1.8

* SYNAPSE INPUTS
* syn_in starts at the rail, so each pair splits its tail and the run starts
* at rest. Its fall at 1 us starts all four neurons.
vsyn_in syn_in_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
rsyn_in0 syn_in_source syn_in0 10k
rsyn_in1 syn_in_source syn_in1 10k
rsyn_in2 syn_in_source syn_in2 10k
rsyn_in3 syn_in_source syn_in3 10k
rsyn_ref0 vdd_n syn_ref0 10k
rsyn_ref1 vdd_n syn_ref1 10k
rsyn_ref2 vdd_n syn_ref2 10k
rsyn_ref3 vdd_n syn_ref3 10k

* TAIL MIRRORS
iref_tail0 ref_tail0 0 {tail0}
iref_tail1 ref_tail1 0 {tail1}
iref_tail2 ref_tail2 0 {tail2}
iref_tail3 ref_tail3 0 {tail3}
xtail_diode0 ref_tail0 ref_tail0 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode1 ref_tail1 ref_tail1 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode2 ref_tail2 ref_tail2 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode3 ref_tail3 ref_tail3 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out0 syn_tail0 ref_tail0 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out1 syn_tail1 ref_tail1 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out2 syn_tail2 ref_tail2 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out3 syn_tail3 ref_tail3 vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEAK MIRRORS
iref_leak0 ref_leak0 0 {leak_reference}
iref_leak1 ref_leak1 0 {leak_reference}
iref_leak2 ref_leak2 0 {leak_reference}
iref_leak3 ref_leak3 0 {leak_reference}
xleak_diode0 ref_leak0 ref_leak0 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_diode1 ref_leak1 ref_leak1 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_diode2 ref_leak2 ref_leak2 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_diode3 ref_leak3 ref_leak3 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_out0 ibias_leak0 ref_leak0 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_out1 ibias_leak1 ref_leak1 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_out2 ibias_leak2 ref_leak2 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_out3 ibias_leak3 ref_leak3 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ARRAY
xarray vdd_n vdd_io 0
+ syn_tail0 syn_in0 syn_ref0 ibias_leak0 out0
+ syn_tail1 syn_in1 syn_ref1 ibias_leak1 out1
+ syn_tail2 syn_in2 syn_ref2 ibias_leak2 out2
+ syn_tail3 syn_in3 syn_ref3 ibias_leak3 out3
+ azune_array4

* OUTPUT LOADS
xload0 out0 0 0 vdd_io vdd_io load_y0 sky130_fd_sc_hd__inv_1
xload1 out1 0 0 vdd_io vdd_io load_y1 sky130_fd_sc_hd__inv_1
xload2 out2 0 0 vdd_io vdd_io load_y2 sky130_fd_sc_hd__inv_1
xload3 out3 0 0 vdd_io vdd_io load_y3 sky130_fd_sc_hd__inv_1
cwire0 out0 0 10f
cwire1 out1 0 10f
cwire2 out2 0 10f
cwire3 out3 0 10f

* INPUT BRIDGES
* Both thresholds sit at half of vdd_io. A band between them would hand the
* toggle flops an unknown clock on every edge, which the kit's flop model
* keeps as an unknown output for good.
vreset reset_level 0 pwl(0 0 500n 0 502n {vdd_io})
abridge [reset_level out3 out2 out1 out0] [rst_n spike_bit3 spike_bit2 spike_bit1 spike_bit0] half_io
.model half_io adc_bridge in_low={vdd_io/2} in_high={vdd_io/2} rise_delay=1n fall_delay=1n

* CLOCK
vclock_control clock_control 0 1
aclock clock_control clk clock_20mhz
.model clock_20mhz d_osc cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* EVENT_READY
* A four-bit LFSR (x^4 + x^3 + 1, 15 states) with a fixed seed. The last
* flop holds event_ready itself, and a low cycle forces the next one high, so
* an offered event is taken within two cycles.
alfsr1 feedback clk null null lfsr1 lfsr1_b flop_one
alfsr2 lfsr1 clk null null lfsr2 lfsr2_b flop_zero
alfsr3 lfsr2 clk null null lfsr3 lfsr3_b flop_zero
alfsr4 lfsr3 clk null null lfsr4 lfsr4_b flop_zero
afeedback [lfsr3 lfsr4] feedback xor_gate
aready_last ready clk null null ready_last ready_last_b flop_one
aready [lfsr4_b ready_last] ready nand_gate
.model flop_one d_dff ic=1 clk_delay=1n set_delay=1n reset_delay=1n
.model flop_zero d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n
.model xor_gate d_xor rise_delay=100p fall_delay=100p
.model nand_gate d_nand rise_delay=100p fall_delay=100p

* TRANSMITTER
* array_cosim takes {clk, rst_n, event_ready, spike_out[3:0]} and gives
* {event_valid, event_addr[1:0], overflow}, most significant bit first.
* Its outputs reach XSPICE 30 ns late, and the analog step is held to
* 20 ns, so an output never lies more than that delay behind the end of
* its step. Otherwise d_cosim cuts the step back to the output, the retried
* step starts behind Icarus, and events are lost or repeated while Icarus
* prints time reversal errors. The outputs still settle 19 ns before the
* next rising clk.
atransmitter [clk rst_n ready spike_bit3 spike_bit2 spike_bit1 spike_bit0] [valid addr1 addr0 overflow] transmitter
.model transmitter d_cosim simulation="ivlng" sim_args=["$ROOT/build/aer/array_cosim.vvp"] delay=30n

.control
set num_threads=1

* RUN LENGTH
* Five intervals of the slowest neuron, each estimated as in the sweep
* (130 fC a spike over the tail less 0.5 nA of loss, plus 4 us of spike
* time). The neuron is faster than that at every corner, so it gives the
* four counted spikes that the post script asks for.
let stop = 1.2e-6 + intervals * (130e-15 / (tail_slowest - 0.5e-9) + 4e-6)
tran 100n $&stop 0 20n

let spike0 = v(xarray.xneuron0.spike)
let spike1 = v(xarray.xneuron1.spike)
let spike2 = v(xarray.xneuron2.spike)
let spike3 = v(xarray.xneuron3.spike)
let spike_out0 = v(out0)
let spike_out1 = v(out1)
let spike_out2 = v(out2)
let spike_out3 = v(out3)
set wr_singlescale
set wr_vecnames
wrdata array.dat spike0 spike1 spike2 spike3 spike_out0 spike_out1 spike_out2 spike_out3
eprvcd clk rst_n ready valid addr1 addr0 overflow > array.vcd
.endc

.end
