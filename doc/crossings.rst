Crossings
=========

The crossings put the macro at the corners that the three sign-off corners
do not reach: ss and ff at both 0 C and 70 C, the skewed sf and fs corners,
and tt transistors against the opposite R and C corner, each at 0.36 and
0.44 V on ``vdd_n``. ``vdd_io`` is 1.62 V at ss, 1.98 V at ff and 1.8 V at
tt, sf and fs. The core is the extracted layout (C only), and leak, shifter
and buffer are schematics.

``make -j4 crossings JOBS=2`` runs every bench of the main configuration at
each crossing, the full sweep and the start-up bench included::

    signoff sim benches/crossings.toml tonic sweep jitter startup power rest model shifter synapse \
        --corner CROSSING --samples 0 --at vdd=0.36,0.44 -j 2 --out build/crossings/CROSSING

one folder for each crossing, and then ``doc/crossings.py`` writes the
tables below from the runs' ``values.csv`` and ``table.md``. Every row of the
specification and of the project is judged there against its own limit.
main_typical and power_neuron hold at tt alone, so their misses at the
crossings are printed but are not misses of the design. Mismatch (rate_spread)
is left out with ``--samples 0``. The ``core`` bench is not run, because it
reads device currents by name and needs the schematic core.

The figures come from the run at the commit "Take the spike_b inverter to 6
and 3 um: 8 and 4 um moved the shifter's trip so near half rail that the
first spike from the loop's DC point at slow, 0.44 V gave a slow and early
output edge", the design of the last CI run. It took about 23 minutes of
wall time on 8 cores.

Results
-------

Every rate row holds at every crossing. The 2 nA step fires at 10.4 to
19.6 kHz (highest at sf, 0.36 V) and the 40 nA step at 230.6 kHz (ss, 0 C,
0.36 V) to 579 kHz, every sweep rises from step to step and misses no spike,
and the output edges are 1.49 ns rising and 3.94 ns falling at worst (ss,
0 C, 0.44 V and ss, 0 C, low R and C, 0.36 V). Jitter is 1.41% at worst (fs,
0.36 V), the first spike comes within 1.53 intervals of the ramp (sf,
0.44 V), no pulse leaves while the rails ramp, the neuron is silent at rest
with ``k_gate`` at 1.84 mV or less, and the 1.8 V side draws 116 nW at
worst (ff, 70 C, high R and C, 0.44 V).

Two rows miss:

- shifter_delay at fs (0.395 and 0.405), at ff, 0 C, 0.44 V (0.353) and at
  ss, 70 C, 0.44 V (0.340). At fs the Schmitt stage's output falls over
  about 300 ns at the trip, so ``spike`` rises over about as long as it is
  wide, and the set input acts only once ``spike`` passes about 0.3 V. The
  changes tried are in the design notes (Shifter delay at fs, and Shifter
  delay at tt on the final core).
- model_agreement at fs, 0.36 V (15.4%), sf, 0.36 V (13.2%), ss, 0 C, low R
  and C, 0.44 V (12.0%) and ss, 0 C, 0.44 V (10.9%). In each the model's
  interval is the shorter one.

Both stand in ``signoff/pending`` as ``crossing_shifter_delay`` and
``crossing_model_agreement``, with their figures and causes. The shifter
bench's pair of 1 us pulses with a 1 us low phase, which no row judges,
misses its second pulse at ss, 0 C, 0.36 V with high and with low R and C,
as at the slow corner (``shifter_low_phase`` in ``signoff/pending``).

Of the three crossing misses of the previous design, two are met: the 2 nA
step at sf and 0.36 V (20.26 kHz before, 19.57 kHz now, with ``C_m`` of
6 um) and the output fall at ss, 0 C, low R and C and 0.36 V (5.006 ns
before, 3.94 ns now). The third, the shifter delay at fs, is still open.
ramp_pulses, 1 before at every corner and supply, is 0 at every crossing.

.. include:: crossings_table.rst
