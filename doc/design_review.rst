Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked through as a concrete
failing case. The table keeps the case, its severity, the fix taken into the
architecture, and the bench or run that covers it. Runs marked as pending are
listed in ``signoff/pending`` until they pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An lvt PMOS tail mirror on ``vdd_n`` large enough for 40 nA at slow passes
       40 to 90 nA at fast with its gate at the rail, so the 2 nA step fires
       above 150 kHz and the neuron fires with no input.
     - Blocks rate_lowest and rate_monotonic
     - The bench feeds the tail into the pair's common node ``syn_tail``. The
       pair has an nfet_01v8_lvt mirror load. No lvt PMOS sets a current inside
       the neuron.
     - ``sweep`` 2 nA step at fast; ``rest`` at every corner and supply
   * - DR2
     - With plain inverters ``k_drive`` falls as soon as ``vmem`` recrosses the
       trip point, so ``vmem`` stops near 0.12 V, the charge per spike drops to
       about 27 fC and the trip-point ripple gives about 7% jitter.
     - Blocks rate_lowest and jitter
     - The chain starts with a Schmitt stage, which holds ``k_drive`` high until
       ``vmem`` is below the lower trip. ``tonic`` prints ``vmem_min_mv``.
     - ``tonic`` ``vmem_min_mv`` at every corner; ``sweep`` at slow
   * - DR3
     - Nothing regenerates the upstroke at slow, because ``M_na`` must stay
       small to leak little at fast. The 40 nA interval comes to about 6.7 us.
     - Blocks rate_highest
     - The Schmitt stage regenerates at every corner. The spike time at slow is
       budgeted phase by phase and ``M_k`` sinks 250 nA at slow.
     - ``sweep`` at slow and 0.36 V; phases in the design notes
   * - DR4
     - A plain inverter's trip point follows the N/P skew by about 90 mV, so at
       sf the charge per spike is 54 fC or less and 2 nA fires above 30 kHz.
     - Blocks rate_lowest at the sf crossing
     - Schmitt trips set by ratios of like devices; charge budgeted over skew.
     - ``make crossings`` at sf and fs (pending)
   * - DR5
     - A charge window of 75 to 160 fC cannot meet either rate row, and device
       capacitance on ``vmem`` was not counted.
     - Blocks the rate rows
     - 100 to 150 fC over every corner, skew and supply, counting every device
       and wire on ``vmem``.
     - ``sweep`` at every corner and supply
   * - DR6
     - Corners paired supply with process, so ss at 0.44 V and ff at 0.36 V,
       the worst cases of the rate rows, were never run.
     - Blocks the rate rows
     - Every binding row runs at 0.36, 0.40 and 0.44 V at each corner.
     - The locked rows
   * - DR7
     - The ``M_k`` sink and leakage budgets contradicted each other.
     - Erodes rate_highest
     - ``M_k`` sinks 250 nA or more at slow, and zero-gate leakage on ``vmem``
       stays at 1.0 nA or less at fast.
     - ``sweep`` at fast (2 nA fires) and at slow (40 nA)
   * - DR8
     - The ``k_drive`` driver had no power line. Sized for ``R_k`` alone to set
       the rise at slow, it leaks about 95 nA at tt (38 nW).
     - Blocks power_neuron
     - The driver slews at slow within the spike time; ``R_k`` sets only the
       fast end. Driver leakage has its own budget line.
     - ``power`` at tt, three supplies
   * - DR9
     - A bias sink at 50 mV compliance passed 88% of its reference at slow, so
       the 40 nA step delivered about 35 nA.
     - Erodes rate_highest
     - Tail and leak come from bench-side pfet_01v8 mirrors on a 1.8 V bench
       supply.
     - ``sweep`` prints the delivered tail of each step (``tail_K_na``)
   * - DR10
     - Counts could pass a failure silently: spikes counted on ``vmem`` miss
       weak spikes, and a middle step that stops firing drops out of
       ``steps_not_rising``.
     - Hides output_missed and rate_monotonic
     - Spikes are counted on ``spike`` at half the rail. Missed and extra
       pulses are separate figures, a step with no rate counts as not rising,
       and a run with too few spikes prints no figure.
     - ``tests/test_measure.py``
   * - DR11
     - The mirror mismatch line was 2.4 times optimistic (pfet_01v8_lvt has
       10.89 mV um).
     - Erodes rate_spread
     - The mirror no longer sets the tail at full steering. The Schmitt trips,
       the bench tail source and the leak mirror carry the mismatch budget.
     - ``rate_spread``, 30 samples at three supplies
   * - DR12
     - A 0.1 ns global maximum step over the 2.4 ms sweep is about 24 million
       steps.
     - Blocks CI time
     - No bench sets a small global maximum step over a long run. Step control
       resolves the edges, with ``reltol=1e-4`` set for every run.
     - CI wall time in the README

Review of the first cut
-----------------------

The first cut was reviewed from its netlists and the waveforms of its CI run
and of runs at slow and 0.36 V (R1 to R5). The revised plan was then reviewed
again from the specification and the plan alone (DR13 to DR16).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow and 0.36 V every interval holds about 18 us of spike time that
       the tail cannot shorten. The Schmitt output recovers through a series
       PMOS pair at L = 0.75 um, ``fire`` falls through 2 um into 17 um of
       gates, and ``vmem`` peaks at 0.61 V. The 40 nA step gives about 48 kHz.
     - Blocks rate_highest and rate_monotonic
     - Charge and leak re-budgeted, spike time budgeted phase by phase at
       slow, chain sized edge by edge at 0.36 V.
     - ``core`` bench phase table at slow, 0.36 V, 40 nA for each attempt
       (design notes); ``sweep`` at slow
   * - R2
     - The shifter is a chain of simple mirrors with keepers, not a Wilson
       mirror. It holds a state of its own, so the output pulses 1 to 4 times
       while the rails ramp.
     - Blocks a named requirement; false events at power-up
     - Wilson current mirror with set and reset inputs and no unconditional
       pull-up, so it holds no state.
     - ``shifter`` bench at every corner and supply; ``shifter_delay`` row
       on the tonic bench; ``ramp_pulses`` of the startup bench, still one
       pulse at every corner and pending (design notes)
   * - R3
     - A larger leak takes margin from the 2 nA step at fast, where ``M_k``
       and the mirrors leak as well.
     - Could leave rate_lowest with no rate at fast
     - Zero-gate leakage on ``vmem`` at fast budgeted at 0.5 nA or less, so
       2 nA nets at least 0.3 nA.
     - ``sweep`` 2 nA step at fast, 0.36 and 0.44 V
   * - R4
     - At tt and 0.36 V the 40 nA step gives 200.8 kHz, a margin of 0.4%.
     - Erodes rate_highest
     - Same re-budget as R1.
     - ``sweep`` at tt, 0.36 V
   * - R5
     - A sweep step sized for 130 fC and 1 us prints no rate when the neuron
       fires slowly, so an open row carries no figure.
     - Hides the best figure of an open row
     - Each step is long enough for six spikes of a neuron firing at a low
       but live rate. A step with fewer spikes still prints no rate.
     - ``sweep`` at slow
   * - DR13
     - A leak of 0.7 nA with 55 to 85 fC a spike gives 23 kHz at 2 nA at tt
       and 0.36 V, and no charge meets both rate margins at that leak.
     - Blocks rate_lowest
     - Leak of 1.0 to 1.2 nA, and the charge bounded from below by the 2 nA
       rule and from above by the 40 nA rule, the window stated in the design
       notes.
     - ``sweep`` at tt and slow, 0.36 V, both ends
   * - DR14
     - The trip-to-``M_k`` phase was budgeted shorter than one NMOS edge
       through the Schmitt's series pull-down, whose gates sit at the upper
       trip. The tail's overshoot meanwhile adds about 38 fC to the reset.
     - Erodes rate_highest
     - Phase budget of 0.8 us with the Schmitt output loaded by the potassium
       driver alone, and the ``vmem`` peak measured.
     - ``core`` bench at slow, 40 nA (phase table, ``vmem`` peak)
   * - DR15
     - At ss and 0 C the lvt slope is about 89 mV a decade, so ``M_k`` falls
       below a tenth of the tail only after its gate drops 110 to 150 mV. A
       driver sized for 70 mV misses the turn-off phase by 1.6 to 2 times.
     - Erodes rate_highest
     - The turn-off phase is budgeted as time lost, the integral of the
       potassium current over the tail, and the pull-down is sized from the
       real ``M_k`` current.
     - ``core`` bench at slow (time lost while ``M_k`` turns off)
   * - DR16
     - A ``k_drive`` pull-up sized for speed at slow leaks more than its
       pull-down sinks at ff, 70 C and 0.36 V, so ``k_gate`` rests near
       0.31 V and the neuron never fires at fast.
     - Blocks every binding row at fast, 0.36 V
     - The pull-up's off current there is a fifth of the pull-down's on
       current or less, and ``k_gate`` rests at 20 mV or less.
     - ``rest`` bench ``kgate_rest_mv`` row at every corner and supply;
       ``sweep`` at fast, 0.36 V

Review of the third landing
---------------------------

The landed macro was reviewed from its netlists, its extracted core, its
layout plot, its design notes and the figures of its CI run and of a model
run at slow (R6 to R9). DR22 came from a reviewer who read the
specification and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The sodium branch is 0.42/4 um and carries 0.058 nA on at slow and
       0.36 V, under 1% of the nominal tail. The upstroke is the tail and the
       Schmitt stage alone, and at slow the trip leans on the tail lifting
       ``vmem`` above the rail.
     - Weakens the named technique, erodes rate_highest
     - ``M_na`` is 0.6/4 um with its body on ``na_gate`` in the n-well of
       ``xkd_p`` and ``xs_p``. It adds 0.05 nA to the leak at ff, 70 C and
       0.44 V (0.167 nA in all), under the 0.2 nA allowed, and carries
       2.04 nA on at slow (``i_na_on_na`` of the model bench in the last CI
       run), against the 2 nA asked.
     - Phase table at slow in the design notes (sodium current at the trip);
       ``rest`` and ``sweep`` at fast, 0.36 and 0.44 V; ``i_na_on_na`` of
       the model bench
   * - R7
     - The drawn core leaves a third of its island empty, and loop nodes
       carry 19 to 46 fF of wiring and well (``na_gate`` 46 fF).
     - Erodes rate_highest, area 2348 um2
     - Rows of wells from a placement list, short trunks, ``xsb_p`` in the
       island's ``vdd_n`` well. The core is 1739 um2 and ``na_gate`` carries
       31.4 fF.
     - Area figure of ``signoff/azune_core.toml``; loop-node capacitance in
       the design notes
   * - R8
     - One output pulse while the rails ramp at every corner and supply. The
       set input's well couples the ``vdd_io`` ramp into ``spike`` and the
       16:1 mirror lets the set side win while ``vdd_n`` is under 0.25 V.
     - A false event at every power-up
     - A power-up hold in the shifter: a capacitor from ``vdd_io`` turns on a
       pull-down on ``ls_out`` until the first rise of ``spike_b``. No
       ``vdd_n`` pin is added.
     - ramp_pulses row at every corner and supply; ``startup`` at the
       crossings
   * - R9
     - Three crossings miss (2 nA at sf, 0.36 V, 20.26 kHz; output fall at
       ss, 0 C, low R and C, 5.006 ns; shifter delay at fs, 0.398), and the
       full sweep and the start-up bench were not run there.
     - Limits missed inside the specification's ranges
     - ``C_m`` of 6 um for the 2 nA step at sf (19.57 kHz). The output
       fall at ss, 0 C, low R and C is 3.94 ns with the denser core and the
       6 um ``spike_b`` pull-down. ``make crossings`` runs every bench of
       the main configuration. The shifter delay at fs (0.405) stays open,
       with misses at ff, 0 C and ss, 70 C and of the model's agreement at
       four crossings that the full run found.
     - ``make crossings``, ``doc/crossings.rst``; open items in
       ``signoff/pending``
   * - DR22
     - A dynamic-threshold ``M_na`` gives about 0.6 nA on at slow, 1.5% of
       the 40 nA tail, so it moves the 5.2 us interval by about 1% against
       the 0.2 us needed.
     - The lever named first for rate_highest cannot close it
     - The loop attempts went to the loop's capacitance and the Schmitt
       pull-up's release (attempts 8 to 10), and ``M_na`` is kept for the
       upstroke at fast and low tails. ``M_na`` carries a fraction of a
       picoampere at the trip at slow and 40 nA.
     - Phase table at slow for each attempt; ``sweep`` at slow, 0.36 V

Review of the array plan
------------------------

The array and its event transmitter were reviewed from the plan before they
were built, first for budgets by reading and hand calculation (DR17) and then
by a reviewer who read the specification and the plan alone (DR18 to DR21).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The first budget gave the transmitter under 1 uW on ``vdd_io``. About
       20 flops and their clock tree at 20 MHz make 0.15 to 0.3 pF, so 10 to
       20 uW.
     - A budget that cannot be met
     - The power is reported from the routed design, not bounded. Clock
       gating is the lever if the chip needs less. The flow's clock tree
       (four clkbuf_16 and a root buffer) came out larger than the estimate,
       and the routed design draws 109 uW at tt.
     - ``power_tt`` of ``signoff/azune_aer.toml`` (stretch, no limit)
   * - DR18
     - An ADC bridge with the default 0.1 to 0.9 V band gives an unknown on
       nearly every ``spike_out`` edge. The kit's flop model keeps an
       unknown output after an unknown clock edge unless D equals Q, which a
       toggle flop never has.
     - The array bench fails at every corner
     - Both bridge thresholds at half of ``vdd_io`` at each corner, ``clk``
       and ``event_ready`` made on the digital side, and a figure for any
       unknown output after the reset release.
     - array_unknown at tt, slow and fast
   * - DR19
     - Counting spikes and events over a fixed window reports a loss when a
       spike falls in the last few hundred nanoseconds, with its event still
       in the synchroniser.
     - False failures
     - Each spike is paired with one event of its address taken within 8
       ``clk`` cycles of its ``spike_out`` rise, spikes in the last 1 us are
       not counted, and missing and extra events are separate figures.
     - array_missing and array_extra; the pairing cases of
       ``tests/test_array.py``
   * - DR20
     - ``d_cosim`` takes vectors most significant bit first, so neurons
       listed 0 to 3 would be read at addresses 3 to 0, and equal tails
       would hide it.
     - Wrong addresses pass
     - A cosimulation top with one 7-bit input and one 4-bit output vector
       in a stated order, and four tails of 4.05, 7.6, 20 and 40 nA. A deck
       with the spike bits reversed gave 32 missing and 33 extra events at
       tt.
     - array_missing and array_extra
   * - DR21
     - ``spike_out`` falls in about 3.5 ns at slow against the flop's 1.5 ns
       clock transition, and at fast its shortest pulse may be 60 to
       75 ns.
     - The toggle flop's timing is unchecked; the logic bench misses the
       shortest pulses
     - A sky130_fd_sc_hd__clkbuf_1 before each toggle flop, kept through the
       flow, and logic bench widths from 50 ns. The buffer's own input has the
       same 1.5 ns limit, so OpenSTA reports the four buffer inputs at slow
       and fast (the fall is 4.38 ns at slow, 0.36 V, 10 to 90%, since the
       shifter's spike timeout; 3.92 ns when this was found). This stays
       open until the macro's output falls faster.
     - spike_buffers, slew_slow and slew_fast (open, in ``signoff/pending``);
       shortest_width_ns of the logic bench

Review of the fourth landing and of the shifter's mend
------------------------------------------------------

The landed macro was run outside the project's benches under overload and
under supply sequencing, and three findings came out of it (R10, R11, R14).
The plan of the shifter's mend was then given, before any simulation, to a
reviewer who read the specification, the plan and the shifter's netlist
alone, and asked to break it at slow at the lowest rail, at fast at
0.36 V, under sequencing, dips and overload (M1 to M3). The mend as built
differs from that plan (see the design notes, "Output held high under
overload and at a low neuron rail"), and the built mend was not given to a
reviewer again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At slow and 0.36 V a tail of 120 nA gives a low phase of ``spike`` of
       about 0.64 us, ``spike_b`` reaches only 0.24 V in it, and
       ``spike_out`` rises once and stays high for both the 120 and 200 nA
       steps while the core goes on firing.
     - One event then a silent neuron, read as such by the chip's routing
       logic
     - A spike timeout in the shifter: a copy of the leak reference charges
       a node while ``spike_b`` is low, ``spike_b`` clears it after every
       spike, and the node pulls ``ls_out`` low once a spike lasts too long.
     - overload_missed and overload_high at every corner and supply;
       shifter_low_phase
   * - R11
     - The start-up bench's leak mirror (64 um2, L of 16 um) ramped with the
       rails and settled about 200 us after the ramp, as 1.2 nA slews its
       gate, so the start-up row ran with no leak (an early rate of about
       115 kHz at tt, against 100.95 kHz settled).
     - The start-up row does not test the macro
     - The bench references are steady from time zero, leading the rails as
       a chip's bias block would, and the bench prints
       ``leak_at_first_spike``.
     - startup row at every corner and supply
   * - R14
     - The power-up hold is a timer from the ``vdd_io`` ramp. With
       ``vdd_io`` up first and ``vdd_n`` ramping over 1 ms, it lets go at
       about 210 us at fast and 0.36 V, with ``vdd_n`` at 0.07 V, and
       ``spike_out`` stays high for 530.9 us. A dip of ``vdd_n`` to 0.1 V
       holds it high for the whole dip at every corner.
     - A false event and a stuck output at each power-up and brown-out
     - A rail sense on ``vdd_n`` that speeds the timeout while ``vdd_n`` is
       low, so the set side never wins there for long.
     - sequence_false_pulses, sequence_high, sequence_recovery and
       sequence_spikes at every corner and supply
   * - M1
     - At fast and 0.36 V, with ``vdd_n`` under about 0.26 V, the chain's
       inverters lose their gain: ``spike`` sits at 0.47 to 0.99 of
       ``vdd_n`` for 240 to 731 us and ``spike_b`` at 0.96 to 0.995 of it.
       A hold gated by ``spike_b`` or a timeout cleared by it never lets go
       or never starts there.
     - Blocks sequencing at fast
     - The rail sense reads ``vdd_n`` through its own devices, not through
       the chain's outputs.
     - sequence_high at fast, 0.36 V
   * - M2
     - The plan put a MIM capacitor on the timeout node. At high C it is
       6.79 fF and the node about 9.8 fF, so with an nfet_01v8 that needs
       about 0.83 V the timeout takes about 6.9 us, past the 5 us row. A
       larger charging current instead adds up over spikes at 80 nA and
       pulls pulses; an lvt 1/0.15 um device trips at 0.68 V.
     - Misses longest_high_us, or pulses to 80 nA
     - No MIM; the timeout node is its devices' own capacitance, charged by
       half the leak reference, cleared by a 2 um lvt device and read by a
       1 um nfet_01v8.
     - overload_missed and overload_high; sequence_high
   * - M3
     - A wider clear device adds 1.2 to 1.75 fF to ``spike_b``, against a
       margin of about 3% of ``shifter_delay`` at fast.
     - Erodes shifter_delay
     - The clear device is 2/0.35 um.
     - shifter_delay at every corner and supply; crossing_shifter_delay

Planted faults
--------------

Each planted fault is a patch that sign-off applies to a copy of the
project, whose first lines say that it is a deliberate test bug. The table
gives the check or row that caught each one in the CI run at the commit
"Take the spike_b inverter to 6 and 3 um: 8 and 4 um moved the shifter's
trip so near half rail that the first spike from the loop's DC point at
slow, 0.44 V gave a slow and early output edge". The patched-copy figures
come from earlier runs, at the commit "Describe the model in the README and
the datasheet, and add make model".

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Slip
     - Caught by
   * - ``mim_plate_open`` (``signoff/azune_core.toml``)
     - The via3 that joins each MIM top plate to its trunk is left out of
       the layout script, so ``C_m`` and ``C_k`` float.
     - LVS of the drawn core.
   * - ``leak_mirror_wide`` (``signoff/azune.toml``)
     - The leak mirror's output device is drawn at twice the width of its
       reference, a slip in a block that the model is fitted from.
     - main_typical, at 80.6 kHz at tt. On a patched copy the model bench
       (``signoff sim``, tt) moved with it: the net input current at the
       50 kHz tail fell from 2.91 to 1.45 nA and the model's interval there
       rose from 18.6 to 34.3 us, while it still agreed with the macro within
       8.1%.
   * - ``aer_taken_reversed`` (``signoff/azune_aer.toml``)
     - The mask of the event being taken is built most significant bit
       first, so taking one neuron's event clears another neuron's pending
       bit.
     - aer_failures of the self-checking bench, in ``signoff run
       signoff/azune_aer.toml`` at the commit "Merge branch 'logic'" and in
       the CI run at the commit "Hold the logic benches' signals, instance,
       clock and random streams in one include". This fault was added after
       the CI run named above.
   * - ``leak_output_on_vss`` (``signoff/azune.toml``)
     - The leak's output is wired to ``vss`` instead of ``vmem`` in the
       macro, a wiring slip that the blocks alone do not show.
     - model_agreement, at 15.9 to 44.5% over the three corners, while the
       macro still fires (15.1, 8.6 and 6.1 us at the three tails at tt on
       a patched copy).
