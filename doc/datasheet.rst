Azune datasheet
===============

Azune is a subthreshold spiking neuron for SKY130, built as a hard macro for a
neuromorphic processing chip. It follows the Morris-Lecar conductance model. A
PMOS sodium branch (``M_na``) and an NMOS potassium branch (``M_k``) charge
and discharge a MIM membrane capacitor ``C_m`` on ``vmem``. An inverter chain,
whose first stage is a Schmitt trigger, gives the loop its gain and drives the
potassium gate ``k_gate`` through a poly resistor ``R_k`` onto its own MIM
capacitor ``C_k``. A PMOS transconductance synapse steers a tail current from
the chip's bias network into ``vmem``, and a current-mirror leak drains a bias
reference from it. The neuron fires tonically at a rate set by the tail, from
under 20 kHz at 2 nA to 200 kHz or more at 40 nA. A Wilson current-mirror
level shifter and a two-inverter buffer on the 1.8 V rail give one pulse at
``spike_out`` for every spike.

The neuron core (synapse, membrane and chain) is drawn in Magic. Leak,
shifter and buffer are schematic cells. Every figure below is from
simulation with the core extracted from its layout (capacitance only) and
the other cells as schematics, unless it says otherwise. The sweep, power
and model figures come from the CI run named under Results, and the synapse
runs were made separately on the same cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Direction
     - Level
   * - ``vdd_n``
     - supply
     - 0.36 to 0.44 V, the neuron rail
   * - ``vdd_io``
     - supply
     - 1.62 to 1.98 V, the rail of the shifter, buffer and spike-routing
       logic
   * - ``vss``
     - ground
     - 0 V, shared by both rails
   * - ``syn_tail``
     - input, current
     - tail current of 2 to 40 nA sourced into the pin. At the nominal tail
       and full steering the pin sits at 0.12 V (fast) to 0.38 V (slow) in
       the synapse bench. With both synapse inputs at ``vdd_n`` it rises to
       0.86 V (operating point of the sweep bench at slow, 0.44 V, 40 nA), so
       the source needs a compliance of about 0.9 V.
   * - ``syn_in``
     - input, voltage
     - 0 to ``vdd_n``, a PMOS gate. Below ``syn_ref`` it steers the tail into
       ``vmem``.
   * - ``syn_ref``
     - input, voltage
     - 0 to ``vdd_n``, a PMOS gate. The benches hold it at ``vdd_n`` and
       ``syn_in`` at ``vss``, which steers the whole tail into ``vmem``.
   * - ``ibias_leak``
     - input, current
     - leak reference of 1.2 nA sourced into the pin, an nfet_01v8_lvt diode
       at 0.20 V (fast) to 0.32 V (slow). The shifter's spike timeout
       mirrors half of it onto ``vdd_io``.
   * - ``spike_out``
     - output
     - one ``vdd_io`` pulse per spike, into a sky130_fd_sc_hd__inv_1 and
       10 fF

The core's own pins ``vmem``, ``spike``, ``spike_b`` and ``k_gate`` stay
inside the macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - Neuron rail ``vdd_n``
     - 0.36 to 0.44 V
     -
   * - 1.8 V rail ``vdd_io``
     - 1.62 to 1.98 V
     - 1.62 V at the slow corner and 1.98 V at the fast corner in sign-off
   * - Temperature
     - 0 to 70 C
     - slow corner at 0 C, fast corner at 70 C
   * - Tail current into ``syn_tail``
     - 2 to 40 nA
     - nominal tail 7.8 nA, which gives 100 kHz at tt and 0.40 V
   * - Leak reference into ``ibias_leak``
     - 1.2 nA
     - the neuron rests at zero tail with this reference

The sign-off corners are tt (27 C, 1.8 V), slow (ss, 0 C, 1.62 V, high R and
C) and fast (ff, 70 C, 1.98 V, low R and C), each at 0.36, 0.40 and 0.44 V
on ``vdd_n``. In the testbenches the tail and the leak reference come from
pfet_01v8 mirrors on a separate 1.8 V bench supply, and both synapse inputs
are driven through 10 kOhm.

Results
-------

Every figure in this table comes from ``signoff run signoff/azune.toml`` in
the CI run of ``.ci/run`` in a fresh clone at the commit "Give the
leak-output fault's patch the shifter's new ports", except the model's 10.8%
at slow, 0.44 V, which comes from the run of ``make crossings`` described
under Crossings. Each row ran at the three corners, and the binding rows at
0.36, 0.40 and 0.44 V at each. The model bench runs each corner at its own
supply only (tt 0.40 V, slow 0.36 V, fast 0.44 V). The source is the
extracted core with leak, shifter and buffer as schematics, except for the
two model rows, which compare the model with that netlist. The margin is the
distance from the worst figure to the limit, as a share of the limit.

.. list-table::
   :header-rows: 1
   :widths: 18 18 12 16 10 14 12

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
     - Status
   * - main_typical
     - 97 to 103 kHz
     - 100.8 kHz
     - tt, 0.40 V
     - 2.2%
     - extracted core
     - met
   * - main_corners
     - 20 to 200 kHz
     - 73.5 kHz
     - slow, 0.36 V
     - 44% to 200 kHz (113.0 kHz at fast, 0.36 V)
     - extracted core
     - met
   * - rate_lowest
     - 20 kHz or less at 2 nA
     - 16.6 kHz
     - tt, 0.36 V
     - 17%
     - extracted core
     - met
   * - rate_highest
     - 200 kHz or more at 40 nA
     - 230.7 kHz
     - slow, 0.36 V
     - 15%
     - extracted core
     - met
   * - rate_monotonic
     - no step that does not rise
     - 0
     - every run
     -
     - extracted core
     - met
   * - output_missed
     - no missed spike
     - 0
     - every run
     -
     - extracted core
     - met
   * - output_rise
     - 5 ns or less
     - 1.55 ns
     - slow, 0.44 V
     - 69%
     - extracted core
     - met
   * - output_fall
     - 5 ns or less
     - 4.38 ns
     - slow, 0.36 V
     - 12%
     - extracted core
     - met
   * - jitter
     - 5% or less
     - 0.59%
     - fast, 0.44 V
     - 88%
     - extracted core
     - met
   * - startup
     - 3 intervals or less
     - 0.96
     - slow, 0.36 V
     - 68%
     - extracted core
     - met
   * - rate_spread
     - 15% or less
     - 4.96%, 30 samples
     - tt, 0.44 V
     - 67%
     - extracted core
     - met
   * - power_neuron
     - 50 nW or less
     - 20.1 nW
     - tt, 0.44 V
     - 60%
     - extracted core
     - met
   * - power_io
     - 1 uW or less
     - 42.9 nW
     - tt, 0.44 V
     - 96%
     - schematic shifter and buffer
     - met
   * - model_agreement
     - 10% or less
     - 7.08% at each corner's own supply, 10.8% at slow, 0.44 V
     - slow, 0.36 V, and slow, 0.44 V (``make crossings``)
     - 29% at each corner's own supply, none at slow, 0.44 V
     - model against extracted core
     - missed at slow, 0.44 V (pending)
   * - model_noise_jitter (stretch)
     - 2% or less
     - 0.21%, an estimate
     - tt, 0.40 V
     - 90%
     - model with .noise
     - met
   * - rest_silent (project row)
     - no spike at zero tail
     - 0
     - every run
     -
     - extracted core
     - met
   * - kgate_rest (project row)
     - 20 mV or less
     - 0.80 mV
     - fast, 0.36 V
     - 96%
     - extracted core
     - met
   * - shifter_delay (project row)
     - 0.333 or less
     - 0.3265
     - fast, 0.36 V
     - 2.0%
     - extracted core
     - met
   * - ramp_pulses (project row)
     - no pulse while the rails ramp
     - 0
     - every run
     -
     - extracted core
     - met
   * - overload_missed (project row)
     - no spike without a pulse at 40 and 80 nA
     - 0
     - every run
     -
     - extracted core
     - met
   * - overload_high (project row)
     - 5 us or less high, 40 to 200 nA
     - 3.01 us
     - slow, 0.36 V
     - 40%
     - extracted core
     - met
   * - sequence_false_pulses (project row)
     - no pulse without a spike
     - 0
     - every run
     -
     - extracted core
     - met
   * - sequence_high (project row)
     - 5 us or less high
     - 4.53 us
     - slow, 0.44 V
     - 9.5%
     - extracted core
     - met
   * - sequence_recovery (project row)
     - no spike after the dip without a pulse
     - 0
     - every run
     -
     - extracted core
     - met
   * - sequence_spikes (project row)
     - 5 or more spikes after the dip
     - 10
     - slow, 0.36 V
     - 100%
     - extracted core
     - met
   * - shifter_low_phase (project row)
     - both 1 us pulses with a 1 us low phase
     - 0 missed
     - every run
     -
     - schematic shifter, copied spike inverters
     - met

``signoff/azune.toml`` and ``signoff/azune_core.toml`` ended SIGNOFF PASS
in that run. ``signoff run signoff/azune_core.toml`` passed the drawn core: DRC clean, LVS matched, and
the reset level 40 mV or less at every corner and supply (-10.3 mV at worst,
fast, 0.44 V). What is still open, the model's agreement at slow, 0.44 V
among it, is listed in ``signoff/pending`` (see Crossings).

Rate against tail current
-------------------------

.. figure:: rate_vs_tail.png

   Firing rate against the delivered tail current at every corner and
   supply. Sweep bench runs of ``signoff run signoff/azune.toml`` in the CI
   run named under Results, extracted core with schematic leak, shifter and
   buffer. Spikes are counted on ``spike`` by ``benches/measure.py``, as the
   bench counts them, and drawn by ``make plots``.

The rate rises at every step of every curve. At 2 nA it is 11.6 kHz (fast,
0.36 V) to 16.6 kHz (tt, 0.36 V), under the 20 kHz limit everywhere. At
40 nA it is 230.7 kHz at slow and 0.36 V and 305 to 578 kHz elsewhere. The
slow corner is slower because its lvt NMOS edges take hundreds of
nanoseconds at 0.36 V, and the spike time adds to every interval. The fast
corner fires slowest at 2 nA, where the zero-gate currents of ``M_k`` and
the mirrors add to the leak.

In the same run no spike was missed at ``spike_out`` and no extra pulse was
seen, at any step. The slowest output edges were 1.55 ns rising (slow,
0.44 V) and 4.38 ns falling (slow, 0.36 V), against a limit of 5 ns.

Overload and supply sequencing
------------------------------

The overload bench steps the tail through 40, 80, 120 and 200 nA for 60 us
each, and the sequencing bench brings ``vdd_io`` up in 10 us, then
``vdd_n``, the bench supply and both references over 1 ms, and dips
``vdd_n`` to 0.1 V for 100 us once the neuron fires. The figures come from
both benches in the CI run named under Results (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (0.36, 0.40, 0.44 V)
     - slow
     - fast
   * - Overload: spikes at 80 nA or less with no pulse
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Overload: longest high stretch of ``spike_out``
     - 0.47, 0.22, 0.13 us
     - 3.01, 1.36, 0.61 us
     - 0.11, 0.063, 0.042 us
   * - Overload: pulses for the spikes at 120 and 200 nA
     - 56 of 56, 65 of 65, 72 of 72; 73 of 73, 93 of 93, 105 of 105
     - 0 of 19, 34 for 33, 45 of 45; 0 of 15, 40 of 40, 59 of 59
     - every spike
   * - Sequencing: pulses with no spike
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Sequencing: longest high stretch of ``spike_out``
     - 3.32, 3.61, 3.95 us
     - 3.79, 4.26, 4.53 us
     - 0.20, 0.20, 0.20 us
   * - Sequencing: spikes in the 150 us after the dip, each with a pulse
     - 15, 14, 14
     - 10, 11, 12
     - 17, 16, 15

The macro gives one output pulse for every spike up to a tail of 80 nA,
twice the top of the specified range, at every sign-off corner and supply.
Above that, and to 200 nA, ``spike_out`` is never held high for more than
about 3 us. At slow and 0.36 V the core's low phase at 120 nA and more is
too short for ``spike_b`` to rise, and the spike timeout then holds the
output low, so the neuron reads as silent there rather than stuck high. At
the crossing ss, 0 C, low R and C, 0.36 V, pulses are lost from the
fourth spike of the 80 nA step on (see Crossings). A pulse that falls
across the edge of a step is counted in the next step, hence 34 pulses for
33 spikes at slow, 0.40 V.

The supplies may come up in either order. With ``vdd_io`` first and
``vdd_n`` rising over 1 ms, or with ``vdd_n`` dipping to 0.1 V while the
neuron fires, no output pulse leaves without a spike of the core and
``spike_out`` is high for 4.53 us at most, while the spike timeout and the
rail sense take it down. Every spike after the dip gives its pulse. A
power-up hold on the ``vdd_io`` ramp covers both rails rising together
(ramp_pulses in Results).

Synapse
-------

.. figure:: synapse.png

   Output current of the synapse into ``vmem`` against ``syn_in -
   syn_ref``, at the nominal tail, with ``syn_ref`` at half of ``vdd_n`` and
   ``vmem`` held at a quarter of ``vdd_n``. Synapse bench, ``signoff sim
   signoff/azune.toml synapse --corner tt --samples 0 --at vdd=0.40``, and
   the same at slow and 0.36 V and at fast and 0.44 V, on the cells of the
   CI run named under Results. Extracted core, with no leak block. Drawn by
   ``make plots`` from those runs.

The synapse is a pfet_01v8_lvt pair fed at its common node by the tail, with
an nfet_01v8_lvt mirror load. With ``syn_in`` below ``syn_ref`` it sources
the tail into ``vmem``, and with ``syn_in`` above it the mirror sinks it.
The curve follows the usual hyperbolic tangent of a subthreshold pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.40 V
     - slow, 0.36 V
     - fast, 0.44 V
   * - Delivered tail
     - 7.84 nA
     - 7.82 nA
     - 7.86 nA
   * - Output with ``syn_in`` at ``vss``
     - 7.71 nA (98.3%)
     - 7.69 nA (98.3%)
     - 7.51 nA (95.5%)
   * - Output with ``syn_in`` at ``vdd_n``
     - -7.02 nA
     - -6.76 nA
     - -7.13 nA
   * - Slope at zero difference
     - -81 nS
     - -87 nS
     - -71 nS
   * - Input offset for zero output
     - 11.6 mV
     - 11.2 mV
     - 25.1 mV
   * - ``syn_tail`` with ``syn_in`` at ``vss``
     - 234 mV
     - 380 mV
     - 123 mV

The offset is systematic. The mirror's output device sits at the held
``vmem`` while its diode sits at its own gate voltage, so the output sinks
less than the diode carries. At fast the pair's common node is only a few
mV above the held ``vmem`` at full steering, so part of the tail returns
through the reference side at that end of the sweep. In operation
``syn_ref`` is at ``vdd_n``, which holds the reference side much further
off. The sweep bench measures the rate against the tail delivered in that
condition.

Power and energy per spike
--------------------------

The power bench runs the macro at the nominal tail for 100 us and averages
each rail over whole intervals after the first two pulses. The figures come
from its run at tt and 0.40 V in the CI run named under Results (extracted
core), and the energy per spike divides them by the 100.8 kHz of the tonic
bench in the same run. The tail and the leak reference come from the bench
supply, so the neuron rail figure leaves out the charge that the tail
delivers. The second row counts that charge at ``vdd_n``, as the tail
current times ``vdd_n``.

.. list-table::
   :header-rows: 1

   * - Rail
     - Power
     - Energy per spike
   * - ``vdd_n``, without the tail
     - 13.6 nW
     - 135 fJ
   * - ``vdd_n``, with the 7.8 nA tail at 0.40 V (3.12 nW)
     - 16.7 nW
     - 166 fJ
   * - ``vdd_io``
     - 41.9 nW
     - 415 fJ

The limits are 50 nW on ``vdd_n`` and 1 uW on ``vdd_io`` at tt. Of the
neuron rail, the shifter's rail sense takes about 5.5 nA at tt and 0.40 V
(2.2 nW; a DC run of its two devices alone), and of the 1.8 V rail its spike
timeout takes half the leak reference twice, about 2.2 nW.

Layout
------

.. figure:: layout.png

   ``azune_core`` as drawn by ``layout/azune_core.tcl`` and built by
   ``make layout``, plotted from the GDS by ``make layout-plot``.

The core is 39.5 x 44.0 um, 1739 um2, against a budget of 2500 um2. ``C_m``
and ``C_k`` are cap_mim_m3_1 stacked over ``R_k`` beside one deep n-well
island, in which every dynamic-threshold NMOS sits in a p-well of its own
body net. The ``spike_b`` pull-up sits in the island's own n-well, and the
other PMOS devices are in a row of n-wells above it, one for each body net.
The synapse mirror is on top. The synapse pair and mirror are ABBA groups
with dummies. In the CI run named under Results the core was DRC clean and
matched its schematic in LVS.

Mismatch
--------

``make mismatch JOBS=3`` ran 300 mismatch samples of the tonic bench at tt
and 0.40 V on the extracted core, at the commit "Take the shifter's reset
input to 6 um so the shifter bench still sees spike_b at slow", an earlier
design with a 7.6 nA nominal tail. The rate had a sigma over mean of 3.86%,
from 90.5 to 113.4 kHz around 101.3 kHz at nominal. It was not run again on
the final design. In the CI run named under Results the rate_spread row
(30 samples at tt at each supply) gave 4.96% at worst, at 0.44 V, against a
limit of 15%.

Crossings
---------

``make -j4 crossings JOBS=2`` ran every bench of the main configuration at
ss and ff at 0 C and 70 C, at sf and fs at 27 C, and at tt and the process
corners with opposite R and C, each at 0.36 and 0.44 V, on the cells of the
CI run named under Results, with the core extracted and the other cells as
schematics. The nominal rate stayed between 73.5 and 113.0 kHz, the 2 nA
rate between 10.4 and 19.6 kHz and the 40 nA rate between 230.7 and 578 kHz.
No output pulse was missed on the sweep, no pulse left while the rails
ramped, and no crossing gave a false pulse on the sequencing bench or held
``spike_out`` high for more than 4.74 us on either bench. Three rows miss
there:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
   * - fs, 27 C, 0.36 and 0.44 V
     - shifter_delay
     - 0.398 and 0.408
     - 0.333 or less
   * - ff, 0 C, low R and C, 0.44 V
     - shifter_delay
     - 0.354
     - 0.333 or less
   * - ss, 70 C, high R and C, 0.44 V
     - shifter_delay
     - 0.343
     - 0.333 or less
   * - fs, 27 C, 0.36 V
     - model_agreement
     - 15.4%
     - 10% or less
   * - sf, 27 C, 0.36 V
     - model_agreement
     - 13.1%
     - 10% or less
   * - ss, 0 C, low R and C, 0.44 V
     - model_agreement
     - 11.8%
     - 10% or less
   * - ss, 0 C, high R and C, 0.44 V (slow)
     - model_agreement
     - 10.8%
     - 10% or less
   * - ss, 0 C, low R and C, 0.36 V
     - overload_missed
     - 17 spikes at 80 nA
     - 0

The crossing ss, 0 C, high R and C is the slow corner, so slow, 0.44 V is a
sign-off corner where the model misses. Every miss is listed in
``signoff/pending``. ``doc/crossings.rst`` gives the whole table.

At fs and 70 C with ``vdd_n`` at 0.36 V the macro gives no output pulse,
because the rail sense reads the rail as too low and the spike timeout
holds ``ls_out`` low. fs is not a sign-off corner.

Array and event transmitter
---------------------------

Four macros form the array ``azune_array4`` on shared ``vdd_n``, ``vdd_io``
and ``vss``. The address-event transmitter ``azune_aer`` takes their four
``spike_out`` pulses, each through a clock buffer into a toggle flop of its
own, synchronises the toggles into ``clk`` and offers one event at a time
on ``event_valid`` and ``event_addr``, which the router takes on a rising
``clk`` with ``event_ready`` high. A spike that comes while its neuron's
event is still pending raises the sticky ``overflow`` and counts in
``lost_spikes``. The README gives the ports and the handshake.

The array bench (a row bench of ``signoff run signoff/azune.toml``) ran at
each corner in the CI run named under Results, and gave the same counts as
at the commit "Merge branch 'array', and build the flow and the
cosimulation before sign-off". The four macros are transistors with the
cores extracted and the periphery as schematics, and the transmitter is the
flow's synthesised netlist in ``d_cosim``. Each spike counted on ``spike``
was paired with one event of its own address, taken within 8 ``clk`` cycles
of its ``spike_out`` rise:

.. list-table::
   :header-rows: 1

   * - Corner
     - 4.05 nA
     - 7.6 nA
     - 20 nA
     - 40 nA
     - Missing, extra, unknown
   * - tt, 0.40 V
     - 9 / 9
     - 20 / 20
     - 51 / 51
     - 93 / 93
     - 0, 0, 0
   * - slow, 0.36 V
     - 7 / 7
     - 14 / 14
     - 31 / 31
     - 46 / 46
     - 0, 0, 0
   * - fast, 0.44 V
     - 9 / 9
     - 20 / 20
     - 56 / 56
     - 111 / 111
     - 0, 0, 0

Each cell gives spikes / events. ``overflow`` stayed low in every run.

The transmitter was taken through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (``make aer``) with the ss 1.60 V and ff 1.95 V Liberty at
-40 C as its slow and fast corners and a 5% derate, with the macro's worst
output edges (1.55 ns rising, 4.38 ns falling) as the input transitions of
``spike_out``. ``signoff run signoff/azune_aer.toml`` in the CI run named
under Results read the routed design and gave the figures below, the same
as at the commit "Merge branch 'logic'" with the earlier edges; the die
area and the clock tree's share were read from the flow's reports at that
commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - Routed DRC violations
     - 0
     -
   * - Setup and hold slack, slow
     - 32.56 ns, 0.636 ns
     - OpenSTA with the flow's OpenRCX parasitics, 20 MHz ``clk``
   * - Setup and hold slack, fast
     - 37.83 ns, 0.155 ns
     - the same
   * - Pins over their max_transition
     - 4 at slow, 4 at fast
     - the four clock buffers' inputs, open
   * - Cell area
     - 1881 um2
     - 34 flops, taps and fill left out
   * - Die area
     - 4440 um2
     - 40% utilisation in the flow
   * - Power on ``vdd_io`` at tt
     - 109 uW
     - ``clk`` at 20 MHz, each ``spike_out`` at 200 kHz

Most of the power is the clock tree (five clkbuf_16, 27.7 uW) and the flops'
internal power at 20 MHz, which do not depend on the spike rate. The
combinational 47 uW comes from OpenSTA's default activity and overstates
logic that moves a few times per spike. The transmitter draws far more than
the four neurons' shifters (about 40 nW each), and gating ``clk`` while no
event is pending is the lever if the chip needs less.

The clock buffers keep the 4.38 ns fall of ``spike_out`` (10 to 90%, slow,
0.36 V) off the toggle flops' clock pins, but their own inputs have the same
1.5 ns limit in the kit's Liberty, so four pins stay over their
max_transition at both corners. The toggle flops act on the rise, which is
1.55 ns at worst. This is listed in ``signoff/pending`` until the macro's
output edges are faster.

Changes from the published circuit
----------------------------------

The published circuit is the conductance-based neuron of S. Hedayat,
"Conception and fabrication of artificial neuron for bioinspired information
processing" (PhD thesis, Université de Lille, 2018), Chapter 3.2 and 3.4,
also published as "A 4-fJ/spike artificial neuron in 65 nm CMOS technology"
(I. Sourikopoulos et al., Frontiers in Neuroscience, 2017). Its fast neuron
has two plain inverters, ``M_na``, ``M_k``, ``C_m`` and ``C_k``, runs from
0.2 V and is excited by one PMOS on a supply of its own. We kept the two
branches, the two capacitors and the inverter gain, and changed the
following:

- **Schmitt first stage.** ``M_na`` must stay small to leak under 0.2 nA at
  the fast corner, so at the slow corner it cannot regenerate the upstroke
  alone. ``M_na`` has its body on ``na_gate``, which lowers its threshold as
  ``na_gate`` sags before the trip and adds the published circuit's
  regeneration at fast and low tails, while the Schmitt stage regenerates
  at every corner. It also holds ``k_drive``
  high until ``vmem`` is below its lower trip near ``vss``, which sets the
  reset depth and so the charge per spike, and its trips are set by ratios
  of like devices, so the N/P skew of the kit moves them little. The design
  review worked out that with plain inverters ``vmem`` would stop near
  0.12 V, which makes the 2 nA rate and the supply jitter too high. Its
  output is ``na_gate`` itself, as in the published circuit, so the trip
  reaches ``M_na`` through no further stage.
- **R_k with a bypass PMOS.** A 320 um res_high_po between the
  potassium driver and ``k_gate`` bounds the shortest potassium time
  constant, with ``C_k``, to 50 ns or more at the fast corner and gives the
  second Morris-Lecar equation its RC form. A PMOS gated by ``na_gate``
  charges ``k_gate`` straight from ``k_drive`` during the spike, so ``R_k``
  delays only the turn-off of ``M_k``. With this and the dynamic-threshold
  devices the time from the trip to ``M_k`` taking over the tail went from
  2.0 us to 0.74 us on the core bench (schematic, slow, 0.36 V, 40 nA).
- **PMOS pair with an NMOS mirror load, fed at its common node.** The
  published circuit excites the membrane with one PMOS whose current is
  exponential in its gate voltage. The pair's current is set by the tail,
  and it can take either sign. The tail comes into the pair's common node
  from the bias network rather than from a mirror inside the neuron, because
  an lvt PMOS mirror on ``vdd_n`` large enough for 40 nA at the slow corner
  passes tens of nA at the fast corner with its gate at the rail, and
  could not deliver 2 nA.
- **Dynamic-threshold devices.** ``M_k`` (body on ``k_gate``), ``M_na``,
  the potassium driver and the spike inverter (body on ``na_gate``), the Schmitt pull-down
  pair (body on ``k_drive``), the ``spike_b`` pull-down and the shifter's
  set input (body on ``spike``) are lvt devices with the body on a signal
  net. An nfet_01v8_lvt made this way carries about ten times the current
  at ss, 0 C and 0.36 V with the same off current, because its body is at
  ``vss`` whenever its gate is. The loops with plain devices reached 48 to
  83 kHz at 40 nA at slow and 0.36 V on the core bench (schematic). Each
  body net needs a well of its own inside a deep n-well, and its well
  capacitance loads the net that drives it.
- **Current-mirror leak.** The fast neuron has no leak, and the published
  biomimetic neuron has a leak conductance. Azune mirrors a 1.2 nA bench
  reference onto ``vmem`` through a long nfet_01v8_lvt. The neuron then
  rests at zero tail, and the larger leak lets a smaller charge per spike
  keep the 2 nA rate under 20 kHz, which leaves room for 200 kHz at 40 nA.
- **Wilson-mirror level shifter and buffer.** The published neuron was
  observed through an analog unity-gain buffer. Azune drives 1.8 V logic,
  so a Wilson current-mirror shifter on ``vdd_io`` turns ``spike`` and
  ``spike_b`` into a pulse on ``ls_out`` with a sixteen-to-one mirror. It
  has no unconditional pull-up, so between spikes it draws only leakage,
  and it holds no state of its own. A capacitor from ``vdd_io`` holds
  ``ls_out`` low from power-up until the first rise of ``spike_b``, because
  the chain can hold ``spike`` high while the rails ramp. A spike timeout,
  charged from a copy of the leak reference while ``spike_b`` is low, pulls
  ``ls_out`` low when ``spike_b`` stays low for longer than a spike, and a
  leakage-ratio sense on ``vdd_n`` speeds that timeout while ``vdd_n`` is
  too low for the chain to switch. The output then falls under overload and
  at a low neuron rail instead of sticking high. The set input has its body on
  ``spike`` to keep the delay under a third of the spike width, and a clamp
  lets the output device turn off as soon as ``spike`` falls. The buffer's
  first inverter is long-channel to limit its crowbar current while
  ``ls_out`` sits a diode drop under ``vdd_io``, and its trip is low enough
  to read that level at slow.
- **Spike inverters.** Two lvt inverters after ``na_gate`` give ``spike``
  and ``spike_b`` to the shifter, so its input load stays off the loop's
  own nodes.
- **Rail and capacitors.** The neuron runs from 0.36 to 0.44 V with ``vss``
  at ground, instead of 0.2 V. At the slow corner an nfet_01v8_lvt carries
  only about 2 nA/um with 0.36 V on its gate, so a lower rail could not
  reach 200 kHz at 40 nA. ``C_m`` is a 6 x 6 um MIM and ``C_k`` a
  5 x 5 um MIM, many times the 4 and 8 fF of the published fast neuron,
  because the charge per spike must keep the 2 nA rate under 20 kHz.

Model
-----

The Morris-Lecar model in ``model/`` stands beside the transistors for
records too long to simulate, and sign-off compares the two at every
corner. Its two equations are

.. code-block:: text

   C(V) dV/dt = I_in(V) + I_Na(V_na, V) - I_K(V_k, V) + C_k(V_k) dV_k/dt
   tau_s dV_k/dt = s vdd_n - V_k

with ``s`` the Schmitt stage's state. Every term is taken at the corner
from block runs of the netlist that sign-off simulates, with the core
extracted: the branch currents as DC tables, the trips and delays from
ramps of ``vmem``, ``C(V)`` and ``C_k`` from small-signal runs, the
synaptic current less the leak at each tail, and the charge that the
Schmitt output's release couples into ``vmem``. The table gives the fitted
parameters from the model bench in the CI run named under Results, each
corner at its own rail.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 0.40 V
     - slow, 0.36 V
     - fast, 0.44 V
   * - Upper trip
     - 311 mV
     - 337 mV
     - 322 mV
   * - Lower trip
     - 178 mV
     - 84 mV
     - 237 mV
   * - Chain delay at the upper trip
     - 0.71 us
     - 1.41 us
     - 0.18 us
   * - Potassium gate rise, time constant
     - 92 ns
     - 283 ns
     - 31 ns
   * - Delay after the lower trip
     - 78 ns
     - 0.96 us
     - 28 ns
   * - Potassium gate decay, time constant
     - 56 ns
     - 559 ns
     - 36 ns
   * - Mean ``C(V)`` from 0 V to the upper trip
     - 166 fF
     - 166 fF
     - 198 fF
   * - Mean ``C_k`` from ``k_gate`` into ``vmem``
     - 20 fF
     - 37 fF
     - 21 fF
   * - Charge taken out of ``vmem`` at the release
     - 6.3 fC
     - -0.48 fC
     - 5.9 fC
   * - ``I_K`` with ``k_gate`` at the rail and ``vmem`` at the upper trip
     - 2.80 uA
     - 0.29 uA
     - 17.7 uA
   * - ``I_Na`` with ``na_gate`` at ``vss`` and ``vmem`` at half the upper trip
     - 43.9 nA
     - 2.04 nA
     - 213 nA
   * - Net input current at half the upper trip, nominal tail
     - 6.68 nA
     - 6.68 nA
     - 6.63 nA

In the same run the model's mean interval agreed with the transistor macro
within the 10% of the specification at every corner at its own rail:

.. list-table::
   :header-rows: 1

   * - Corner
     - 4.22 nA (50 kHz at tt)
     - 7.8 nA (100 kHz at tt)
     - 11.62 nA (150 kHz at tt)
     - Worst error
   * - tt, 0.40 V
     - 18.59 us against 19.87 us
     - 9.38 us against 9.96 us
     - 6.40 us against 6.67 us
     - 6.5%
   * - slow, 0.36 V
     - 23.13 us against 24.91 us
     - 13.01 us against 13.62 us
     - 9.68 us against 9.73 us
     - 7.1%
   * - fast, 0.44 V
     - 21.56 us against 20.73 us
     - 10.31 us against 9.76 us
     - 6.71 us against 6.30 us
     - 6.5%

The model runs short at tt and slow and long at fast. It holds the membrane
capacitance at its value in the chain's resting state up to the trip, so
the chain's own input charge near the trip is left to the delay term. At
slow, 0.44 V and at some crossings it runs short by more than 10% (see
Crossings).

The noise estimate takes the noise current on ``vmem`` from ``.noise``
with ``vmem`` held just under the upper trip in the resting state (about
62 fA per root hertz at 100 kHz at tt), adds it as a seeded random current,
and gives an interval jitter of 0.21% at tt at the nominal tail, over 20
intervals, against the stretch goal of 2%. It is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient. In the
same run the poly resistor ``R_k`` gave 193 uV of the 199 uV of integrated
noise at ``k_gate``, so the kit's res_high_po is noisy in ngspice.
