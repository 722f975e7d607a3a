Crossings
=========

The crossings put the macro at the corners that the three sign-off corners
do not reach: ss and ff at both 0 C and 70 C, the skewed sf and fs corners
at 27 C, and tt transistors against the opposite R and C corner, each at
0.36 and 0.44 V on ``vdd_n``. ``vdd_io`` is 1.62 V at ss, 1.98 V at ff and
1.8 V at tt, sf and fs. The core is the extracted layout (C only), and leak,
shifter and buffer are schematics.

``make -j4 crossings JOBS=2`` runs every bench of the main configuration at
each crossing, the full sweep, the start-up, overload and sequencing benches
included::

    signoff sim benches/crossings.toml tonic sweep jitter startup power rest model shifter synapse overload sequence \
        --corner CROSSING --samples 0 --at vdd=0.36,0.44 -j 2 --out build/crossings/CROSSING

one folder for each crossing, and then ``doc/crossings.py`` writes the
tables below from the runs' ``values.csv`` and ``table.md``. Every row of the
specification and of the project is judged there against its own limit.
main_typical and power_neuron hold at tt alone, so their misses at the
crossings are printed but are not misses of the design. Mismatch (rate_spread)
is left out with ``--samples 0``. The ``core`` bench is not run, because it
reads device currents by name and needs the schematic core.

The figures come from the run on the cells of the commit "Shorten the
shifter's timeout and rail-sense comments, and describe them in the README
and datasheet", the design of the last CI run. It took about 14 minutes of
wall time on 8 cores.

Results
-------

Every rate row holds at every crossing. The 2 nA step fires at 10.4 to
19.6 kHz (highest at sf, 0.36 V) and the 40 nA step at 230.7 kHz (ss, 0 C,
0.36 V) to 578 kHz, every sweep rises from step to step and misses no spike,
and the output edges are 1.55 ns rising and 4.38 ns falling at worst (ss,
0 C, 0.44 V and ss, 0 C, 0.36 V). Jitter is 1.53% at worst (fs, 0.36 V), the
first spike comes within 0.96 intervals of the ramp (ss, 0 C, 0.36 V), no
pulse leaves while the rails ramp, the neuron is silent at rest with
``k_gate`` at 1.84 mV or less, and the 1.8 V side draws 120 nW at worst
(ff, 70 C, high R and C, 0.44 V). On the sequencing bench no crossing gives
a false pulse, ``spike_out`` is high for 4.74 us at most (sf, 0.44 V), and
every crossing fires again after the dip. On the overload bench
``spike_out`` is high for 3.01 us at most (ss, 0 C, 0.36 V). The shifter
bench's pair of 1 us pulses with a 1 us low phase is taken at every
crossing.

Three rows miss:

- shifter_delay at fs (0.398 and 0.408), at ff, 0 C, 0.44 V (0.354) and at
  ss, 70 C, 0.44 V (0.343). At fs the Schmitt stage's output falls over
  about 300 ns at the trip, so ``spike`` rises over about as long as it is
  wide, and the set input acts only once ``spike`` passes about 0.3 V. The
  changes tried are in the design notes (Shifter delay at fs, and Shifter
  delay at tt on the final core).
- model_agreement at fs, 0.36 V (15.4%), sf, 0.36 V (13.1%), ss, 0 C, low R
  and C, 0.44 V (11.8%) and ss, 0 C, 0.44 V (10.8%). In each the model's
  interval is the shorter one. ss at 0 C with high R and C is the slow
  corner, so the last is a miss at a sign-off corner, at a supply where the
  model bench of sign-off does not run it.
- overload_missed at ss, 0 C, low R and C, 0.36 V: 17 of the 20 spikes of
  the 80 nA step give no output pulse. The low phase of ``spike`` there is
  about 1 us and the shifter's output pulse nearly fills the interval, so
  the spike timeout is never cleared and holds the output low. The three
  attempts are in the design notes (Pulses missed at 80 nA at ss, 0 C, low
  R and C).

They stand in ``signoff/pending`` as ``crossing_shifter_delay``,
``crossing_model_agreement`` and ``crossing_overload_missed``, with their
figures and causes.

Against the previous design (before the spike timeout and the rail sense),
the output fall at ss, 0 C, 0.36 V went from 3.92 to 4.38 ns and the rise
at ss, 0 C, 0.44 V from 1.49 to 1.55 ns, from the timeout's drain on
``ls_out`` and the clear's gate on ``spike_b``. The pair of 1 us pulses,
missed at ss, 0 C, 0.36 V with high and low R and C before, is taken now,
with the shifter bench driven through copies of the core's spike inverters.
The start-up figure fell from 1.53 to 0.96 intervals at worst, with the
bench's references steady from the start.

.. include:: crossings_table.rst
