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
under 20 kHz at 2 nA to 192 kHz or more at 40 nA. A Wilson current-mirror
level shifter and a two-inverter buffer on the 1.8 V rail give one pulse at
``spike_out`` for every spike.

The neuron core (synapse, membrane and chain) is drawn in Magic. Leak,
shifter and buffer are schematic cells. Every figure below is from
simulation with the core extracted from its layout (capacitance only) and
the other cells as schematics, unless it says otherwise. The sweep,
synapse and power runs were made with the cells of the commit "Share one
spike-window walk between the missed-pulse count and the shifter delay".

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
       at 0.20 V (fast) to 0.32 V (slow)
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
     - nominal tail 7.6 nA, which gives 100 kHz at tt and 0.40 V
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
the CI run of ``.ci/run`` in a fresh clone at the commit "Describe the model
in the README and the datasheet, and add make model". Each row ran at the
three corners, and the binding rows at 0.36, 0.40 and 0.44 V at each. The
source is the extracted core with leak, shifter and buffer as schematics,
except for the two model rows, which compare the model with that netlist.
The margin is the distance from the worst figure to the limit, as a share of
the limit.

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
     - 101.3 kHz
     - tt, 0.40 V
     - 1.7%
     - extracted core
     - met
   * - main_corners
     - 20 to 200 kHz
     - 69.3 kHz
     - slow, 0.36 V
     - 41% to 200 kHz (117.1 kHz at fast, 0.36 V)
     - extracted core
     - met
   * - rate_lowest
     - 20 kHz or less at 2 nA
     - 17.6 kHz
     - tt, 0.36 V
     - 12%
     - extracted core
     - met
   * - rate_highest
     - 200 kHz or more at 40 nA
     - 192.2 kHz
     - slow, 0.36 V
     - -3.9%
     - extracted core
     - open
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
     - 4.92 ns
     - slow, 0.36 V
     - 1.7%
     - extracted core
     - met
   * - jitter
     - 5% or less
     - 0.62%
     - fast, 0.44 V
     - 88%
     - extracted core
     - met
   * - startup
     - 3 intervals or less
     - 1.48
     - fast, 0.36 V
     - 51%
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
     - 19.4 nW
     - tt, 0.44 V
     - 61%
     - extracted core
     - met
   * - power_io
     - 1 uW or less
     - 50.8 nW
     - tt, 0.44 V
     - 95%
     - schematic shifter and buffer
     - met
   * - model_agreement
     - 10% or less
     - 6.87%
     - tt, 0.40 V
     - 31%
     - model against extracted core
     - met
   * - model_noise_jitter (stretch)
     - 2% or less
     - 0.18%, an estimate
     - tt, 0.40 V
     - 91%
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
     - 0.86 mV
     - fast, 0.36 V
     - 96%
     - extracted core
     - met
   * - shifter_delay (project row)
     - 0.333 or less
     - 0.321
     - fast, 0.36 V
     - 3.6%
     - extracted core
     - met
   * - ramp_pulses (project row)
     - no pulse while the rails ramp
     - 1
     - every run
     -
     - extracted core
     - open

The two open rows are listed in ``signoff/pending`` with their reasons. In
the same CI run ``signoff run signoff/azune_core.toml`` gave SIGNOFF PASS on
the drawn core: DRC clean, LVS matched, and the reset level 40 mV or less at
every corner and supply.

Rate against tail current
-------------------------

.. figure:: rate_vs_tail.png

   Firing rate against the delivered tail current at every corner and
   supply. Sweep bench, ``signoff sim signoff/azune.toml sweep --corner
   tt,slow,fast --samples 0 --at vdd=0.36,0.40,0.44``, extracted core with
   schematic leak, shifter and buffer. Spikes are counted on ``spike`` by
   ``benches/measure.py``, as the bench counts them, and drawn by
   ``make plots``.

The rate rises at every step of every curve. At 2 nA it is 12.4 kHz (fast,
0.36 V) to 17.6 kHz (tt, 0.36 V), under the 20 kHz limit everywhere. At
40 nA it is 192 kHz at slow and 0.36 V and 274 to 598 kHz elsewhere, so the
slow corner at 0.36 V misses the 200 kHz limit by 4%. That row is open and
listed in ``signoff/pending``. The slow corner is slower because its lvt
NMOS edges take hundreds of nanoseconds at 0.36 V, and the spike time adds
to every interval. The fast corner fires slowest at 2 nA, where
the zero-gate currents of ``M_k`` and the mirrors add to the leak.

In the same run no spike was missed at ``spike_out`` and no extra pulse was
seen, at any step. The slowest output edges were 1.55 ns rising (slow,
0.44 V) and 4.92 ns falling (slow, 0.36 V), against a limit of 5 ns.

Synapse
-------

.. figure:: synapse.png

   Output current of the synapse into ``vmem`` against ``syn_in -
   syn_ref``, at the nominal tail, with ``syn_ref`` at half of ``vdd_n`` and
   ``vmem`` held at a quarter of ``vdd_n``. Synapse bench, ``signoff sim
   signoff/azune.toml synapse --corner tt --samples 0 --at vdd=0.40``, and
   the same at slow and 0.36 V and at fast and 0.44 V. Extracted core, with
   no leak block.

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
     - 7.64 nA
     - 7.62 nA
     - 7.66 nA
   * - Output with ``syn_in`` at ``vss``
     - 7.51 nA (98.3%)
     - 7.49 nA (98.3%)
     - 7.25 nA (94.7%)
   * - Output with ``syn_in`` at ``vdd_n``
     - -6.84 nA
     - -6.59 nA
     - -7.01 nA
   * - Slope at zero difference
     - -79 nS
     - -84 nS
     - -69 nS
   * - Input offset for zero output
     - 11.6 mV
     - 11.2 mV
     - 24.4 mV
   * - ``syn_tail`` with ``syn_in`` at ``vss``
     - 233 mV
     - 378 mV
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

The power bench runs the macro at the nominal tail for 100 us at tt and
0.40 V and averages each rail over whole intervals after the first two
pulses (``signoff sim signoff/azune.toml power --corner tt --samples 0 --at
vdd=0.40``, extracted core). It fired at 101.0 kHz over the same window. The
tail and the leak reference come from the bench supply, so the neuron rail
figure leaves out the charge that the tail delivers. The second row counts
that charge at ``vdd_n``, as the tail current times ``vdd_n`` over the rate.

.. list-table::
   :header-rows: 1

   * - Rail
     - Power
     - Energy per spike
   * - ``vdd_n``, without the tail
     - 13.6 nW
     - 134 fJ
   * - ``vdd_n``, with the 7.6 nA tail at 0.40 V (3.04 nW)
     - 16.6 nW
     - 164 fJ
   * - ``vdd_io``
     - 49.9 nW
     - 494 fJ

The limits are 50 nW on ``vdd_n`` and 1 uW on ``vdd_io`` at tt.

Layout
------

.. figure:: layout.png

   ``azune_core`` as drawn by ``layout/azune_core.tcl`` and built by
   ``make layout``, plotted from the GDS by ``make layout-plot``.

The core is 47.2 x 49.7 um, 2348 um2, against a budget of 2500 um2. ``C_m``
and ``C_k`` are cap_mim_m3_1 placed over the synapse row. The synapse pair
and mirror are ABBA groups with dummies, and every dynamic-threshold NMOS
sits in a p-well of its own body net inside one deep n-well island. In the
CI run that the README's results come from, the core was DRC clean and
matched its schematic in LVS.

Mismatch
--------

``make mismatch JOBS=3`` ran 300 mismatch samples of the tonic bench at tt
and 0.40 V on the extracted core, at the commit "Take the shifter's reset
input to 6 um so the shifter bench still sees spike_b at slow". The rate had
a sigma over mean of 3.86%, from 90.5 to 113.4 kHz around 101.3 kHz at
nominal. The shifter's set input was widened after that run, which does not
move the rate. In the README's CI run the rate_spread row (30 samples at
each corner and supply) gave 4.96% at worst, at tt and 0.44 V, against a
limit of 15%.

Crossings
---------

``make crossings JOBS=3`` ran the tonic bench, both ends of the sweep and the
shifter bench at ss and ff at 0 C and 70 C, at sf and fs, and at tt with
opposite R and C, each at 0.36 and 0.44 V, at the same commit as the mismatch
run, with the core extracted and the other cells as schematics. The nominal
rate stayed between 69.4 and 117.1 kHz, the 2 nA rate between 11.3 and
20.26 kHz and the 40 nA rate between 192 and 598 kHz. No output pulse was
missed. Four limits miss there:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
   * - ss, 0 C, high R and C, 0.36 V
     - rate_highest
     - 192 kHz
     - 200 kHz or more
   * - sf, 27 C, 0.36 V
     - rate_lowest
     - 20.26 kHz
     - 20 kHz or less
   * - ss, 0 C, low R and C, 0.36 V
     - output_fall
     - 5.006 ns
     - 5 ns or less
   * - fs, 27 C, 0.36 and 0.44 V
     - shifter_delay
     - 0.398 and 0.394
     - 0.333 or less

The shifter_delay figures at fs come from a later tonic run with the 4 um
set input (``signoff sim benches/crossings.toml tonic --corner
fs,ff_hot,ss_hot --samples 0 --at vdd=0.36,0.44``), which also cleared the
misses at ff, 70 C and ss, 70 C. Every miss is listed in
``signoff/pending``. ``doc/crossings.rst`` gives the whole table.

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
  the fast corner, so at the slow corner it cannot regenerate the upstroke.
  The Schmitt stage regenerates at every corner. It also holds ``k_drive``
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
- **Dynamic-threshold devices.** ``M_k`` (body on ``k_gate``), the potassium
  driver and the spike inverter (body on ``na_gate``), the Schmitt pull-down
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
  and it holds no state of its own. The set input has its body on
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
  reach 200 kHz at 40 nA. ``C_m`` is a 5.5 x 5.5 um MIM and ``C_k`` a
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
parameters from ``signoff sim signoff/azune.toml model --corner
tt,slow,fast``, each corner at its own rail.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 0.40 V
     - slow, 0.36 V
     - fast, 0.44 V
   * - Upper trip
     - 309 mV
     - 340 mV
     - 310 mV
   * - Lower trip
     - 151 mV
     - 49 mV
     - 213 mV
   * - Chain delay at the upper trip
     - 0.80 us
     - 1.50 us
     - 0.22 us
   * - Potassium gate rise, time constant
     - 104 ns
     - 332 ns
     - 39 ns
   * - Delay after the lower trip
     - 119 ns
     - 1.76 us
     - 38 ns
   * - Potassium gate decay, time constant
     - 68 ns
     - 844 ns
     - 39 ns
   * - Mean ``C(V)`` from 0 V to the upper trip
     - 157 fF
     - 157 fF
     - 186 fF
   * - Mean ``C_k`` from ``k_gate`` into ``vmem``
     - 20 fF
     - 37 fF
     - 22 fF
   * - Charge taken out of ``vmem`` at the release
     - 6.7 fC
     - 0.24 fC
     - 5.9 fC
   * - ``I_K`` with ``k_gate`` at the rail and ``vmem`` at the upper trip
     - 2.79 uA
     - 0.29 uA
     - 17.6 uA
   * - Net input current at half the upper trip, nominal tail
     - 6.48 nA
     - 6.48 nA
     - 6.39 nA

In the same run the model's mean interval agreed with the transistor macro
within the 10% of the specification at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 4.05 nA (50 kHz at tt)
     - 7.6 nA (100 kHz at tt)
     - 11.3 nA (150 kHz at tt)
     - Worst error
   * - tt, 0.40 V
     - 18.63 us against 20.00 us
     - 9.27 us against 9.90 us
     - 6.39 us against 6.67 us
     - 6.9%
   * - slow, 0.36 V
     - 24.52 us against 26.06 us
     - 14.06 us against 14.44 us
     - 10.76 us against 10.61 us
     - 5.9%
   * - fast, 0.44 V
     - 21.35 us against 20.75 us
     - 9.89 us against 9.45 us
     - 6.45 us against 6.11 us
     - 5.6%

The model runs short at tt and at slow's low tails and long at fast. It
holds the membrane capacitance at its value in the chain's resting state up
to the trip, so the chain's own input charge near the trip is left to the
delay term.

The noise estimate takes the noise current on ``vmem`` from ``.noise``
with ``vmem`` held just under the upper trip in the resting state (about
61 fA per root hertz at 100 kHz at tt), adds it as a seeded random current,
and gives an interval jitter of 0.18% at tt at the nominal tail, over 20
intervals, against the stretch goal of 2%. It is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient. In the
same run the poly resistor ``R_k`` gave 187 uV of the 193 uV of integrated
noise at ``k_gate``, so the kit's res_high_po is noisy in ngspice.
