# Azune

Azune is a subthreshold spiking neuron for SKY130, built as a hard macro for a
neuromorphic processing chip. It follows the Morris-Lecar conductance model: a
PMOS sodium branch and an NMOS potassium branch charge and discharge a MIM
membrane capacitor, and an inverter chain, whose first stage is a Schmitt
trigger, drives the potassium gate through a poly resistor onto its own MIM
capacitor. The neuron runs from one rail `vdd_n` of 0.36 to 0.44 V and fires
tonically at a rate set by the synaptic tail current, from about 20 kHz at
2 nA to 200 kHz at 40 nA. A Wilson current-mirror level shifter and a
two-inverter buffer on `vdd_io` (1.8 V) give one pulse per spike to the
spike-routing logic. Four macros form the array `azune_array4`, and the
address-event transmitter `azune_aer`, synthesised to sky130_fd_sc_hd on
`vdd_io`, turns their output pulses into events for that logic.

```
 syn_tail (from bench)  syn_in  syn_ref                  ibias_leak (from bench)
        |                 |       |                              |
 +------v-----------------v-------v------+   i_syn        +------v-----+
 | azune_synapse: lvt P pair, N mirror   |----> vmem <----| azune_leak |
 +---------------------------------------+        |       +------------+
 +---------------- azune_membrane ----------------|----------------------+
 |  C_m (MIM) to vss    M_na: vdd_n -> vmem    M_k: vmem -> vss          |
 |  na_gate -> M_na     k_drive -> R_k -> k_gate -> M_k, C_k (MIM) to vss|
 +-------^--------------------^-------------------|----------------------+
         | na_gate            | k_drive           | vmem
 +-------+--------------------+-------------------v----+
 | azune_chain: Schmitt first stage, inverters         |--- spike, spike_b (vdd_n)
 +-----------------------------------------------------+          |
   azune_core = synapse + membrane + chain                         v
                                   +---------------+  ls_out  +--------------+
                                   | azune_shifter |--------->| azune_buffer |--> spike_out
                                   +---------------+  vdd_io  +--------------+   (1.8 V)
```

## Results

Every figure in this table comes from the CI run of `.ci/run` in a fresh
clone at the commit "Give the leak-output fault's patch the shifter's new
ports", except the model's 10.8% at slow, 0.44 V, which comes from the run of
`make crossings` named in `doc/crossings.rst`.
`signoff run signoff/azune.toml` ran the benches at the corners tt (0.40 V,
27 C, 1.8 V), slow (ss, 0 C, 1.62 V, high R and C) and fast (ff, 70 C,
1.98 V, low R and C), each at 0.36, 0.40 and 0.44 V on `vdd_n`. The drawn
core is simulated extracted from its layout (capacitance only), and leak,
shifter and buffer as schematics, so every figure below is from the
extracted core with schematic periphery, except model_agreement and
model_noise_jitter, which come from the model bench: the model fitted from
block runs of the extracted core, against transistor runs of the macro (for
model_agreement). The model bench runs each corner at its own supply only
(tt 0.40 V, slow 0.36 V, fast 0.44 V). The worst value over all runs is
given.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| main_typical | 97 to 103 kHz | 100.8 kHz | tt | met |
| main_corners | 20 to 200 kHz | 73.5 kHz | slow 0.36 V | met |
| rate_lowest | 20 kHz or less at 2 nA | 16.6 kHz | tt 0.36 V | met |
| rate_highest | 200 kHz or more at 40 nA | 230.7 kHz | slow 0.36 V | met |
| rate_monotonic | 0 steps not rising | 0 | every run | met |
| output_missed | 0 | 0 | every run | met |
| output_rise | 5 ns or less | 1.55 ns | slow 0.44 V | met |
| output_fall | 5 ns or less | 4.38 ns | slow 0.36 V | met |
| jitter | 5% or less | 0.59% | fast 0.44 V | met |
| startup | 3 intervals or less | 0.96 | slow 0.36 V | met |
| rate_spread | 15% or less sigma over mean | 4.96% (30 samples) | tt 0.44 V | met |
| power_neuron | 50 nW or less | 20.1 nW | tt 0.44 V | met |
| power_io | 1000 nW or less | 42.9 nW | tt 0.44 V | met |
| model_agreement | 10% or less | 7.08% at each corner's own supply, 10.8% at slow 0.44 V (`make crossings`) | slow 0.36 V, slow 0.44 V | missed at slow, 0.44 V (pending) |
| model_noise_jitter (stretch) | 2% or less, an estimate from .noise | 0.21% | tt | met |
| rest_silent (project row) | 0 spikes at zero tail | 0 | every run | met |
| kgate_rest (project row) | 20 mV or less | 0.80 mV | fast 0.36 V | met |
| shifter_delay (project row) | 0.333 of the spike width or less | 0.3265 | fast 0.36 V | met |
| ramp_pulses (project row) | 0 | 0 | every run | met |
| overload_missed (project row) | 0 spikes without a pulse at 40 and 80 nA | 0 | every run | met |
| overload_high (project row) | 5 us or less high, 40 to 200 nA | 3.01 us | slow 0.36 V | met |
| sequence_false_pulses (project row) | 0 pulses without a spike | 0 | every run | met |
| sequence_high (project row) | 5 us or less high | 4.53 us | slow 0.44 V | met |
| sequence_recovery (project row) | 0 spikes after the dip without a pulse | 0 | every run | met |
| sequence_spikes (project row) | 5 or more spikes after the dip | 10 | slow 0.36 V | met |
| shifter_low_phase (project row) | 0 missed of two 1 us pulses 1 us apart | 0 | every run | met |

`signoff/azune.toml` and `signoff/azune_core.toml` ended SIGNOFF PASS in
that run. `signoff run signoff/azune_core.toml` signed off the drawn core alone: DRC clean, LVS
match, capacitance extracted, the layout fault caught by LVS, and the lowest
`vmem` in steady firing (the reset level) at 40 mV or less at every corner
and supply (-10.3 mV at worst, fast 0.44 V). The core's area is 1739 um2
(budget 2500 um2). `signoff run signoff/azune.toml` passed every row, and
both planted circuit faults were caught (by main_typical and by
model_agreement, see the design review). The model's figures at each corner
are in the datasheet, `doc/datasheet.rst`. `signoff run --release` was not
run on this clone.

At the nominal tail of 7.8 nA the tonic bench gave these rates and lowest
`vmem` values in the same run:

| Corner | 0.36 V | 0.40 V | 0.44 V |
|---|---|---|---|
| tt | 100.8 kHz, -43 mV | 100.8 kHz, -36 mV | 100.4 kHz, -24 mV |
| slow | 73.5 kHz, -33 mV | 78.8 kHz, -49 mV | 81.4 kHz, -48 mV |
| fast | 113.0 kHz, -23 mV | 107.7 kHz, -15 mV | 102.6 kHz, -10 mV |

Under overload (tail stepped to 200 nA) the macro gives one pulse per spike
up to 80 nA at every corner and supply, and `spike_out` is never high for
more than 3.01 us (slow, 0.36 V), where the 120 and 200 nA steps leave the
output silent rather than stuck. With `vdd_io` up first and `vdd_n` over
1 ms, and through a dip of `vdd_n` to 0.1 V, no pulse leaves without a spike
and `spike_out` is high for 4.53 us at most. The datasheet gives each
corner and supply.

`signoff/pending`, which CI prints, holds what is still open: the model's
agreement at slow, 0.44 V and at some crossings, the shifter delay at some
crossings, the overload bench's 80 nA step at ss, 0 C, low R and C, 0.36 V,
and the transmitter's two slew rows. The design notes open with a table of
the current state.

### Mismatch

`make mismatch JOBS=3` ran 300 mismatch samples of the tonic bench at tt and
0.40 V on the extracted core, at the commit "Take the shifter's reset input
to 6 um so the shifter bench still sees spike_b at slow", an earlier design
with a 7.6 nA nominal tail. The rate had a sigma over mean of 3.86%, with
the lowest sample at 90.5 kHz and the highest at 113.4 kHz around 101.3 kHz
at nominal. It was not run again on the final design, whose rate_spread row
in CI (30 samples at tt at each supply) gave 4.96% at worst.

### Crossings

`make -j4 crossings JOBS=2` runs every bench of the main configuration at ss
and ff at 0 C and 70 C, at sf and fs at 27 C, and at tt and the process
corners with opposite R and C, each at 0.36 and 0.44 V. The results,
failures too, are in `doc/crossings.rst`. Every rate, edge, jitter,
start-up, power, rest and sequencing row holds there, and the shifter
bench's low-phase pair. The shifter delay misses at fs, at ff and 0 C and at
ss and 70 C, the model's agreement at sf, fs and two ss crossings at 0 C,
and the overload bench's 80 nA step at ss, 0 C, low R and C, 0.36 V, where
17 of 20 spikes give no pulse. One of the model's misses is at a sign-off
corner, because ss at 0 C with high R and C is the slow corner, and there at
0.44 V the model's interval is 10.8% short. All three are listed in
`signoff/pending`.

## Blocks

| Block | File | Ports |
|---|---|---|
| azune_synapse | `cells/azune_synapse.spice` | vss syn_tail syn_in syn_ref vmem |
| azune_leak | `cells/azune_leak.spice` | vss ibias_leak vmem |
| azune_membrane | `cells/azune_membrane.spice` | vdd_n vss vmem na_gate k_drive k_gate |
| azune_chain | `cells/azune_chain.spice` | vdd_n vss vmem na_gate k_drive spike spike_b |
| azune_shifter | `cells/azune_shifter.spice` | vdd_n vdd_io vss spike spike_b ibias_leak ls_out |
| azune_buffer | `cells/azune_buffer.spice` | vdd_io vss ls_out spike_out |
| azune_core | `cells/azune_core.spice`, `layout/azune_core.tcl` | vdd_n vss syn_tail syn_in syn_ref vmem spike spike_b k_gate |
| azune | `cells/azune.spice` | vdd_n vdd_io vss syn_tail syn_in syn_ref ibias_leak spike_out |

Every cell is hand-written SPICE. `k_gate` is a probe pin of the core, left
open in the macro. The chain, `M_k` and the potassium driver use
dynamic-threshold devices, lvt transistors with the body on a signal net,
each body net in a p-well or n-well of its own. The shifter holds `ls_out`
low from power-up until the first rise of `spike_b`, through a node that a
MIM capacitor lifts with the ramp of `vdd_io`, so no pulse leaves while the
rails come up. A spike timeout, charged from half the leak reference while
`spike_b` is low and cleared by `spike_b`, pulls `ls_out` low when a spike
lasts too long, and a leakage-ratio sense on `vdd_n` speeds it while the
neuron rail is too low for the chain to switch. So `spike_out` is never held
high under overload, while `vdd_n` comes up after `vdd_io`, or in a dip of
`vdd_n`.

`azune_core` (synapse, membrane and chain) is drawn by `layout/azune_core.tcl`,
a Magic script that places the kit's device generators from a placement
list of rows of wells, and built into `build/layout` by `make layout`. The
drawn core is 1739 um2 (budget 2500 um2), with the MIM capacitors `C_m` and
`C_k` stacked over `R_k` beside one deep n-well island that holds every
dynamic-threshold NMOS well.
Sign-off simulates it extracted, with capacitance only. Leak, shifter and
buffer stay schematics with junction areas and estimated wire loads.

![azune_core layout](doc/layout.png)

The plot is drawn by `make layout-plot` (KLayout's Python, `layout/plot.py`).

## Testbenches

The benches in `benches/` are plain ngspice decks around the whole macro.
`benches/inputs.inc` holds the bench-side pfet_01v8 mirrors on a separate
1.8 V bench supply for the tail and the 1.2 nA leak reference, and the
synapse inputs through 10 kOhm. `benches/macro.inc` holds the macro and a
`sky130_fd_sc_hd__inv_1` plus 10 fF on `spike_out`, and `benches/testbench.inc`
includes the cells and both files. The nominal tail, the one that gives 100 kHz at tt and 0.40 V on
the extracted core, is `tail_nominal` (7.8 nA) in `benches/nominal.inc`. Each
deck writes its waveforms, and `benches/measure.py` turns them into figures
by the counting rules below.

| Bench | Run | Figures |
|---|---|---|
| tonic | nominal tail, 300 us | rate_khz at spike_out, vmem_min_mv, spike_width_ns, output_delay_ns, delay_to_width |
| sweep | ten tails 2 nA x 20^(k/9), ten intervals each | rate_lowest_khz, rate_highest_khz, steps_not_rising, missed_spikes, extra_pulses, rise_ns, fall_ns, and rate_K_khz and tail_K_na for each step |
| jitter | nominal tail, 20 mV peak-to-peak at 1.3 MHz on vdd_n, 800 us | interval_jitter_pct |
| startup | both rails ramp from zero in 10 us, the bench supply and both references steady from the start | first_spike_intervals, first_spike_us, ramp_pulses, leak_at_first_spike |
| power | nominal tail, 100 us | neuron_nw, io_nw |
| rest | no tail, 200 us | spikes, kgate_rest_mv |
| overload | tail stepped through 40, 80, 120 and 200 nA, 60 us each | tail, spikes and pulses of each step, missed_to_80na, longest_high_us |
| sequence | `vdd_io` up in 10 us, then `vdd_n`, the bench supply and both references over 1 ms, then a 100 us dip of `vdd_n` to 0.1 V | false_pulses, longest_high_us, spikes_after_dip, missed_after_dip |
| model | block runs, the Morris-Lecar fit, and the macro at three tails (a command bench, `model/run.py`) | interval_error_pct, noise_jitter_pct, the fitted parameters, and each tail's intervals from the model and the transistors |
| shifter | shifter and buffer alone, `spike` and `spike_b` from copies of the core's spike inverters at their extracted load | delays, edges, missed pulses, with the 150 ns pulses and a pair with a 1 us low phase counted apart |
| core | one steady spike at a fixed tail | phases of the spike (while designing, schematic only: it reads device currents by name, so it needs `signoff sim --schematic`) |
| synapse | the core alone with `vmem` held at a quarter of `vdd_n`, `syn_in` swept from `vss` to `vdd_n` against `syn_ref` at half of it, nominal tail | i_full_na, i_opposite_na, steering_pct, slope_ns, offset_mv, syn_tail_mv (for the datasheet) |

Counting rules:
- Spikes are counted on `spike` at half of `vdd_n`, output pulses on
  `spike_out` at 0.9 V, each with 10% of its rail as hysteresis.
- A sweep step needs six spikes for a rate. A step with no rate prints no
  figure of its own and counts as a step that does not rise.
- Missed spikes and extra pulses are separate figures.
- Tonic, jitter and power leave out the first pulses as settling, and print no
  figure when too few pulses follow.
- The shifter delay is taken per spike, from `spike` at half rail to
  `spike_out` at 0.9 V, over the width of that spike at half rail.

## Model

`model/` is the Morris-Lecar model of the neuron, fitted at each corner from
block runs of the same netlist that sign-off simulates (the drawn core
extracted). `model/morris_lecar.py` holds the two equations,

```
C(V) dV/dt = I_in(V) + I_Na(V_na, V) - I_K(V_k, V) + C_k(V_k) dV_k/dt
tau_s dV_k/dt = s vdd_n - V_k
```

where `s` is the Schmitt stage's state, set when `V` rises through the upper
trip and cleared when it falls through the lower trip, each after the
chain's delay. `model/simulate.py` runs the decks in `model/decks/`:

| Deck | What it gives |
|---|---|
| branches | `I_K` against `k_gate` and `vmem`, `I_Na` against `na_gate` and `vmem` (DC tables) |
| chain | both trips on slow ramps, the chain's delay at the nominal tail's slope, and the potassium gate's delay and time constant after each trip |
| capacitance | `C(V)` from small-signal runs in the chain's resting state |
| coupling | `C_k(V_k)` from `k_gate` into `vmem`, and the charge that the Schmitt output's release takes out of `vmem` |
| inputs | the synaptic current less the leak against `vmem`, at each of the three tails |
| noise | the noise current on `vmem` near the upper trip from `.noise`, and the poly resistor's noise at `k_gate` |
| macro | the transistor macro's mean interval at one tail |

`model/run.py` fits, integrates the equations with scipy, and compares the
mean interval with the macro at `tail_50khz`, `tail_nominal` and
`tail_150khz` (4.22, 7.8 and 11.62 nA, which give 50, 100 and 150 kHz at tt
and 0.40 V on the extracted core). It prints the worst error as
`interval_error_pct`, and the interval jitter at the nominal tail with the
`.noise` current added as a seeded random current as `noise_jitter_pct`,
an estimate. A failed run or fit makes it exit non-zero.

## Array and event interface

`azune_array4` (`cells/azune_array4.spice`) holds four `azune` macros on
shared `vdd_n`, `vdd_io` and `vss`, each with its own `syn_tail`, `syn_in`,
`syn_ref`, `ibias_leak` and `spike_out`. The transmitter `azune_aer`
(`rtl/azune_aer.sv`) sits beside them on `vdd_io`.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `clk` | in | 1 | routing clock, 20 MHz in the benches |
| `rst_n` | in | 1 | asynchronous assert, release synchronised to `clk` |
| `spike_out` | in | 4 | one pulse per spike from each neuron, asynchronous to `clk` |
| `event_valid` | out | 1 | an event is offered |
| `event_addr` | out | 2 | the neuron that fired, held while `event_valid` is high |
| `event_ready` | in | 1 | the router takes the event on a rising `clk` with both high |
| `overflow` | out | 1 | sticky, a spike came while its neuron's event was still pending |
| `lost_spikes` | out | 8 | spikes lost that way, saturating at 255 |

Each `spike_out` passes a sky130_fd_sc_hd__clkbuf_1 and clocks a toggle flop
of its own, so a pulse of any width is caught without sampling. The toggle
is synchronised into `clk` by two flops, and its edge sets the neuron's
pending bit. A round-robin arbiter offers one pending neuron at a time,
starting after the address offered last.

Handshake timing, in rising `clk` edges after the `spike_out` rise:
- the toggle is sampled at the first edge and reaches the second flop at the
  second, and the event is offered at the third, or at the fourth when
  `spike_out` rises just before an edge (`event_valid` high with its
  `event_addr`);
- an offered event stays unchanged until an edge with `event_ready` high
  takes it, and the next pending neuron is offered at that same edge, so the
  router can take one event per cycle;
- four spikes at once are all offered within 8 edges with `event_ready` held
  high (6 in the logic bench);
- a spike that arrives while its neuron's event is still pending is lost,
  raises `overflow` and counts in `lost_spikes`. Both clear only in reset.

`rst_n` clears the toggle flops at once and the rest through the
synchroniser, so the outputs are low two edges after the first `clk` edge in
reset. A spike that rises within a few nanoseconds of the `rst_n` release may
be lost.

The transmitter has a configuration of its own, `signoff/azune_aer.toml`,
whose command benches need no corner:

| Bench | What it runs | Figures |
|---|---|---|
| aer | `benches/logic/azune_aer_tb.sv` in Icarus: 250 random spikes a neuron (widths 50 ns to 3.5 us, intervals 5 to 10 us, random `event_ready`), 16 bursts of four spikes at once, and holds of `event_ready` that lose spikes, with the bench's own count of the loss | failures, burst_cycles, overflow_lost_error, overflow_raised |
| reset | `benches/logic/azune_aer_reset_tb.sv` on the RTL from unknown state, twelve resets with the spikes moving | unknown_outputs, wrong_reset_values |
| reset_netlist | the same test on the flow's synthesised netlist with the kit's functional cell models | unknown_outputs |
| flow | `flow/figures.py` on the routed design of `make aer`: OpenSTA at the flow's slow and fast Liberty alone, with the flow's OpenRCX parasitics and a 5% derate, and at tt for power | route_drc_violations, setup and hold slack at slow and fast, slew_violations at slow and fast, spike_buffers, cell_area_um2, power_tt_uw |

`make aer` takes the RTL through the stock OpenROAD flow (`flow/run.sh`,
`flow/config.mk`, `flow/constraint.sdc`) on sky130hd into `build/aer`, with
the ss 1.60 V and ff 1.95 V Liberty at -40 C as its slow and fast corners.
The flow's own LVS is not used. The array bench, `benches/array.sp` in the
main configuration, runs the four macros as transistors (cores extracted) at
tails of 4.05, 7.6, 20 and 40 nA with the flow's synthesised netlist in
`d_cosim` (Icarus, `benches/array_cosim.v`, compiled by `make cosim`). Each
`spike_out` reaches the transmitter through an ADC bridge with both
thresholds at half of `vdd_io`, and `clk` and a seeded `event_ready` that is
never low two cycles running are made by XSPICE gates. `benches/array.py`
pairs each spike (counted on `spike`) with one event of its address taken
within 8 `clk` cycles of its `spike_out` rise, leaves out spikes in the last
1 us of the run, and prints missing, extra and unknown outputs.

Figures of the array bench (`signoff sim signoff/azune.toml array`, one
corner at a time, at the commit "Merge branch 'array', and build the flow
and the cosimulation before sign-off"), with the cores extracted and the
periphery as schematics. The run times are of one ngspice thread, slow and
fast running side by side. Spikes equal events for every neuron, and
missing, extra and unknown outputs are 0 at every corner:

| Corner | 4.05 nA | 7.6 nA | 20 nA | 40 nA | Run time |
|---|---|---|---|---|---|
| tt, 0.40 V | 9 | 20 | 51 | 93 | 2 min 19 s |
| slow, 0.36 V | 7 | 14 | 31 | 46 | about 1 min |
| fast, 0.44 V | 9 | 20 | 56 | 111 | about 2 min 40 s |

Figures of `signoff run signoff/azune_aer.toml` in the CI run named under
Results (SIGNOFF OPEN, the two slew rows listed in `signoff/pending`), the
same as at the commit "Merge branch 'logic'":

| Row | Limit | Figure |
|---|---|---|
| aer_failures | 0 | 0 (1000 spikes, 1000 events, worst latency 5 edges) |
| aer_burst_cycles | 8 cycles or less | 6 |
| aer_lost_count | 0 | 0 (overflow run: 328 spikes sent, 15 events taken, 37 lost and 37 counted after three holds, 255 read and expected at saturation) |
| aer_overflow_raised | 1 | 1 |
| aer_reset_unknown, aer_reset_netlist_unknown, aer_reset_values | 0 | 0 |
| route_drc | 0 | 0 |
| setup_slow, hold_slow | 0 ns or more | 32.56 ns, 0.636 ns |
| setup_fast, hold_fast | 0 ns or more | 37.83 ns, 0.155 ns |
| spike_buffers | 4 | 4 |
| slew_slow, slew_fast | 0 | 4 and 4 (open) |
| cell_area (no limit) | | 1880.6 um2 |
| power_tt (no limit) | | 109.1 uW |

The slew rows are the four clock buffers' inputs, which see the 4.38 ns
fall and the 1.55 ns rise of `spike_out` at slow against the 1.5 ns that the
kit's Liberty allows every input. The toggle flops act on the rise. The power is
mostly the clock tree and the flops' internal power at 20 MHz, and the
combinational share comes from OpenSTA's default activity, which overstates
logic that moves a few times per spike.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: the whole macro at the nominal tail at tt and 0.40 V, printing rate, `vmem` minimum and power |
| `make model` | the model bench at tt: block runs, fit, and the comparison with the macro |
| `make layout` | draws `azune_core` into `build/layout` (GDS and Magic views) |
| `make layout-plot` | redraws `doc/layout.png` from the built GDS |
| `make plots RUNS=DIR` | redraws `doc/rate_vs_tail.png` and `doc/synapse.png` from the sweep and synapse runs of `signoff sim` under `DIR` |
| `make mismatch` | 300 mismatch samples of the tonic bench at tt and 0.40 V (outside CI) |
| `make -j4 crossings JOBS=2` | every bench of the main configuration at the ten process, temperature and R/C crossings, one folder each, then `doc/crossings_table.rst` from the runs (outside CI) |
| `make aer` | takes `azune_aer` through the stock OpenROAD flow into `build/aer` |
| `make cosim` | compiles the flow's synthesised netlist and `benches/array_cosim.v` for `d_cosim` |
| `make logic` | the transmitter's Icarus benches, outside sign-off |
| `make test` | what CI runs: `make layout`, `make aer` and `make cosim`, `signoff run` on every configuration in `signoff/`, then `signoff/pending`, then the project's own tests |

The project needs these tools, installed on the machine: ngspice (with its
XSPICE `d_cosim` and Icarus's libvvp), Magic, Icarus Verilog, Yosys,
OpenROAD with its stock flow under `$FLOW_HOME`, KLayout, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run`
judges every row of the specification at every corner and prints a verdict on
its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, with its figure and reason.
Python 3 needs numpy, scipy, matplotlib and pytest, which `.ci/run` installs.

`.ci/run` took 13 min 24 s in a fresh clone at the commit "Give the
leak-output fault's patch the shifter's new ports", on an 8-core machine
with an empty HOME, of which `make test` took 798 s. Most of that is the
sign-off run of `signoff/azune.toml` (464 s for its rows, the array,
overload and sequencing benches among them, and 123 s for its two faults),
whose benches run in parallel on every core, then the stock flow of
`make aer` (83 s in its own logs) and pytest (69 s, 152 tests). That run
ended SIGNOFF PASS for `signoff/azune.toml` and `signoff/azune_core.toml`,
and SIGNOFF OPEN for `signoff/azune_aer.toml`, whose two slew rows are
listed in `signoff/pending`. Every figure it printed for the macro equals
the table under Results, and every array and transmitter figure equals the
tables under Array and event interface. A 2-core machine will take about four
times as long.
