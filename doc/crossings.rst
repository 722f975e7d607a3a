Crossings
=========

The crossings put the macro at the corners that the three sign-off corners
do not reach: ss and ff at both 0 C and 70 C, the skewed sf and fs corners,
and tt transistors against the opposite R and C corner, each at 0.36 and
0.44 V on ``vdd_n``. ``vdd_io`` is 1.62 V at ss and sf, 1.98 V at ff and fs,
and 1.8 V at tt. Each block's shortest bench runs there: the tonic bench at
the nominal tail, both ends of the sweep (``sweep_ends``, the 2 nA and 40 nA
steps alone) and the shifter bench. The core is the extracted layout (C only);
leak, shifter and buffer are schematics.

The figures below come from one run of ``make crossings JOBS=3``, which is::

    signoff sim benches/crossings.toml tonic sweep_ends shifter \
        --corner ss_cold,ss_hot,ff_cold,ff_hot,sf,fs,ss_rc_low,ff_rc_high,tt_rc_high,tt_rc_low \
        --samples 0 --at vdd=0.36,0.44 -j 3 --out build/crossings

at the commit "Take the shifter's reset input to 6 um so the shifter bench
still sees spike_b at slow". The rows of the specification that these
figures meet or miss are named in the last column. main_typical holds at tt
alone, so it is not judged here.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``vdd_n``
     - Tonic rate
     - Delay / width (max 0.333)
     - 2 nA rate (max 20 kHz)
     - 40 nA rate (min 200 kHz)
     - Output rise, fall (max 5 ns)
     - Misses
   * - ss, 0 C, high R and C
     - 0.36 V
     - 69.4 kHz
     - 0.096
     - 14.7 kHz
     - **192 kHz**
     - 1.3, 4.4 ns
     - rate_highest
   * -
     - 0.44 V
     - 80.7 kHz
     - 0.106
     - 14.7 kHz
     - 332 kHz
     - 1.4, 1.5 ns
     -
   * - ss, 70 C, high R and C
     - 0.36 V
     - 106.2 kHz
     - 0.280
     - 18.5 kHz
     - 424 kHz
     - 1.0, 1.1 ns
     -
   * -
     - 0.44 V
     - 108.0 kHz
     - **0.3334**
     - 16.4 kHz
     - 492 kHz
     - 0.7, 0.6 ns
     - shifter_delay
   * - ff, 0 C, low R and C
     - 0.36 V
     - 105.0 kHz
     - 0.301
     - 17.6 kHz
     - 472 kHz
     - 0.5, 1.0 ns
     -
   * -
     - 0.44 V
     - 103.8 kHz
     - 0.306
     - 15.5 kHz
     - 519 kHz
     - 0.3, 0.4 ns
     -
   * - ff, 70 C, low R and C
     - 0.36 V
     - 117.1 kHz
     - **0.349**
     - 12.4 kHz
     - 598 kHz
     - 0.4, 0.5 ns
     - shifter_delay
   * -
     - 0.44 V
     - 106.0 kHz
     - 0.284
     - 13.5 kHz
     - 574 kHz
     - 0.2, 0.3 ns
     -
   * - sf, 27 C
     - 0.36 V
     - 96.9 kHz
     - 0.077
     - **20.26 kHz**
     - 286 kHz
     - 0.7, 1.9 ns
     - rate_lowest
   * -
     - 0.44 V
     - 108.7 kHz
     - 0.083
     - 19.3 kHz
     - 441 kHz
     - 0.5, 0.8 ns
     -
   * - fs, 27 C
     - 0.36 V
     - 94.2 kHz
     - **0.432**
     - 16.1 kHz
     - 398 kHz
     - 0.9, 1.7 ns
     - shifter_delay
   * -
     - 0.44 V
     - 85.6 kHz
     - **0.422**
     - 12.5 kHz
     - 437 kHz
     - 0.4, 0.6 ns
     - shifter_delay
   * - ss, 0 C, low R and C
     - 0.36 V
     - 75.4 kHz
     - 0.096
     - 16.3 kHz
     - 205 kHz
     - 1.3, **5.006** ns
     - output_fall
   * -
     - 0.44 V
     - 88.6 kHz
     - 0.106
     - 16.3 kHz
     - 361 kHz
     - 1.5, 1.5 ns
     -
   * - ff, 70 C, high R and C
     - 0.36 V
     - 107.8 kHz
     - 0.325
     - 11.3 kHz
     - 552 kHz
     - 0.4, 0.5 ns
     -
   * -
     - 0.44 V
     - 96.2 kHz
     - 0.264
     - 12.3 kHz
     - 522 kHz
     - 0.2, 0.3 ns
     -
   * - tt, 27 C, high R and C
     - 0.36 V
     - 96.3 kHz
     - 0.246
     - 16.8 kHz
     - 411 kHz
     - 0.6, 1.0 ns
     -
   * -
     - 0.44 V
     - 97.2 kHz
     - 0.276
     - 14.9 kHz
     - 466 kHz
     - 0.4, 0.5 ns
     -
   * - tt, 27 C, low R and C
     - 0.36 V
     - 105.1 kHz
     - 0.243
     - 18.5 kHz
     - 447 kHz
     - 0.6, 1.0 ns
     -
   * -
     - 0.44 V
     - 105.9 kHz
     - 0.279
     - 16.4 kHz
     - 506 kHz
     - 0.4, 0.5 ns
     -

No spike was missed at the output in either sweep step at any crossing, and
every step that fired rose from 2 to 40 nA. The lowest ``vmem`` stayed
between -64 and -8 mV, under the 40 mV of the reset level. The shifter bench
missed no pulse at any crossing. Its rising delay was 302 ns at ss, 0 C and
0.36 V and under 140 ns elsewhere.

Misses
------

- rate_highest at ss, 0 C, 0.36 V (192 kHz) is the slow corner's own miss,
  pending as a row.
- rate_lowest at sf, 0.36 V is 20.26 kHz, 1.3% over. The charge per spike
  and the leak were not traced at that corner in this run.
- output_fall at ss, 0 C, 0.36 V with low R and C is 5.006 ns, at the limit.
  The reset input pulls ``ls_out`` through the buffer's trip slowly there,
  as at the slow corner (4.4 ns).
- shifter_delay misses at fs (0.43 and 0.42), at ff, 70 C, 0.36 V (0.349)
  and at ss, 70 C, 0.44 V (0.3334). At fs and 0.36 V the delay is 297 ns
  while the spike is 686 ns wide.

After this run the shifter's set input went from 2 to 4 um for the same
row at the fast corner (design notes). The tonic bench at the crossings
where shifter_delay missed then gave 0.398 and 0.394 at fs, 0.321 at ff,
70 C, 0.36 V and 0.314 at ss, 70 C, 0.44 V (``signoff sim
benches/crossings.toml tonic --corner fs,ff_hot,ss_hot --samples 0 --at
vdd=0.36,0.44``), so only fs still misses.

Each miss stands in ``signoff/pending`` under a key of its own.
