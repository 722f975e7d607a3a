Design notes
============

Each entry is a design failure met while building the macro, with its cause
and the fix. Figures name the run that gave them. All are schematic
simulations of the cells in ``cells/`` unless stated otherwise.

Current state
-------------

The CI run of ``.ci/run`` in a fresh clone at the commit "Give the
leak-output fault's patch the shifter's new ports" ended SIGNOFF PASS for
``signoff/azune.toml`` (extracted core, schematic periphery) and
``signoff/azune_core.toml``, and SIGNOFF OPEN for ``signoff/azune_aer.toml``
with its two slew rows listed. Its tightest rows, and what stays open:

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
     - Where
   * - rate_highest
     - 230.7 kHz
     - 200 kHz or more
     - slow, 0.36 V
   * - rate_lowest
     - 16.6 kHz
     - 20 kHz or less
     - tt, 0.36 V
   * - output_fall
     - 4.38 ns
     - 5 ns or less
     - slow, 0.36 V
   * - shifter_delay
     - 0.3265
     - 0.333 or less
     - fast, 0.36 V
   * - model_agreement, each corner at its own supply
     - 7.08%
     - 10% or less
     - slow, 0.36 V
   * - overload_high
     - 3.01 us
     - 5 us or less
     - slow, 0.36 V
   * - sequence_high
     - 4.53 us
     - 5 us or less
     - slow, 0.44 V
   * - ramp_pulses, overload_missed, sequence_false_pulses, shifter_low_phase
     - 0
     - 0
     - every corner and supply
   * - Core area
     - 1739 um2
     - 2500 um2 budget, 1800 um2 aimed at
     - ``azune_core``
   * - Open: shifter_delay at the crossings
     - 0.408 (fs, 0.44 V)
     - 0.333 or less
     - fs, ff at 0 C, ss at 70 C
   * - Open: model_agreement at slow, 0.44 V and at the crossings
     - 10.8% (slow, 0.44 V), 15.4% (fs, 0.36 V)
     - 10% or less
     - slow at 0.44 V, fs, sf, ss at 0 C with low R and C
   * - Open: overload_missed at the crossings
     - 17 spikes at 80 nA
     - 0
     - ss, 0 C, low R and C, 0.36 V
   * - Open: transmitter's clock buffer inputs
     - 4 pins over max_transition
     - 0
     - flow's slow and fast Liberty

The open items are listed in ``signoff/pending`` and ``doc/crossings.rst``.

Runs that sat at the oscillator's DC point
------------------------------------------

The first transients of the core at slow started from the DC operating point
and never fired. That point is an equilibrium of the loop, with ``vmem`` near
0.19 V and ``k_gate`` near 0.29 V, where ``M_k`` sinks the whole tail. It is
unstable, but nothing in a noiseless transient moves it.

Fix: every bench that runs the neuron at a fixed tail starts with ``syn_in``
at the rail, so the pair splits the tail and the membrane rests at the DC
point. ``syn_in`` falls at 1 us through its 10 kOhm and starts the neuron
from rest. The start-up bench ramps the rails and references from zero and
needs no such step.

Tail mirror that had not settled
--------------------------------

With the bench's tail reference ramped from zero, the first sweep printed
delivered tails of 1.7 nA for the 2 nA step and 32 nA for the 40 nA step.
The 64 um2 pfet_01v8 diode of the bench mirror takes hundreds of microseconds
to slew its gate down from the 1.8 V bench supply at 2 nA.

Fix: the reference is constant from time zero, so the operating point sets
the mirror, and the neuron is started by ``syn_in`` as above. The sweep prints
``tail_K_na`` for every step so that a short tail shows.

Interval error from the time step
---------------------------------

With a 100 ns time step and the default tolerances, intervals at 13 nA and tt
scattered from 8.2 to 11.4 us (8% sigma over mean) in a run with no ripple.
That would swamp the 5% jitter limit. A 10 ns step gave 0.05%, but a small
global step is too costly over the 2.8 ms sweep.

Fix: every run sets ``reltol=1e-4`` through the sign-off configuration.
The same run then gives 0.01% with a 100 ns step and takes under 2 s.

The output edges had the same fault. With ``reltol=1e-4`` alone the sweep at
slow and 0.40 V read 10-90% edges of 10 to 36 ns at ``spike_out`` for some
pulses and 0.2 ns for others, because the step control sometimes stepped
across a sub-nanosecond edge. Adding ``trtol=1`` gave 0.18 ns rising and
0.27 ns falling for every pulse of that run, which took 49 s.

Chain inverters that did not invert at fast and 0.36 V
------------------------------------------------------

The first chain used pfet_01v8_lvt at L=0.35 um. At ff, 70 C and 0.36 V the
off current of that device is 81 nA/um, above the 61 nA/um that an
nfet_01v8_lvt at L=0.5 um carries fully on. The first inverter then held
``fire`` at 0.14 to 0.27 V with ``fire_b`` high, and the neuron stalled at
2 nA with ``vmem`` at 0.23 V.

Fix: chain PMOS devices are at L=0.5 um or more, except the ``k_drive`` pull-up
at L=0.42 um, whose NMOS is twice as wide. ``M_k`` moved to fingers at
L=0.5 um, which carry nearly three times the current per gate area of L=1 um
at slow. The neuron then fires at 12 kHz at 2 nA at ff and 0.36 V.

Slow corner speed
-----------------

The slow corner (ss, 0 C) at 0.36 V is far from the rate at 40 nA. The
nfet_01v8_lvt carries about 3 nA/um there fully on, against 30 nA/um at tt,
so every stage whose edge is pulled down by an NMOS takes hundreds of
nanoseconds, and the loop has four such edges. Phases of one spike at slow,
0.36 V and 40 nA from the core bench (schematic, ideal tail), counted from the
Schmitt output falling:

.. list-table::
   :header-rows: 1

   * - Phase
     - Budget
     - First cut
   * - ``k_drive`` above half rail
     - 0.1 us
     - 2.5 us
   * - ``k_gate`` above 90% of the rail
     - 0.5 us
     - 3.2 us
   * - ``vmem`` below 50 mV
     - 0.8 us
     - 4.6 us
   * - Schmitt output back above half rail
     -
     - 9.2 us
   * - ``k_drive`` below half rail
     - 0.1 us
     - 17.5 us
   * - ``k_gate`` below 10% of the rail
     -
     - 18.6 us

The interval there is 20.7 us (48 kHz). The same cell at slow and 0.44 V
gives 137 kHz, with ``vmem`` reset in 0.87 us and the whole spike in 3.3 us.
Note that ``vmem`` peaks at 0.61 V at slow and 0.36 V, above the rail,
because the synapse is fed from the bench supply and keeps charging until
the chain responds.

Three chain variants were tried on the core bench, each at slow 0.36 V and
40 nA, tt 0.40 V and 13 nA, and fast at 2 nA:

.. list-table::
   :header-rows: 1

   * - Variant
     - Slow, 40 nA
     - tt, 13 nA
     - Fast, 2 nA
   * - Small Schmitt, three inverters to the driver (the first cut)
     - 48 kHz
     - 94 kHz
     - 12 kHz at 0.36 V, 11 kHz at 0.44 V
   * - Schmitt with 40 um NMOS driving the ``k_drive`` driver directly
     - 83 kHz
     - 73 kHz
     - no spike at 0.36 V (``k_drive`` crept up as the Schmitt output sagged
       before its trip, so ``M_k`` clamped ``vmem`` at 0.22 V)
   * - The same Schmitt, buffered by two inverters, ``R_k`` of 300 kOhm
     - 70 kHz
     - 73 kHz
     - no steady firing at 0.36 V

None of these met 200 kHz at slow and 0.36 V, so the first cut was kept
until the loop below.

Dynamic-threshold loop
----------------------

The loop now has two NMOS-pulled edges from the trip to ``M_k``. The Schmitt
output is ``na_gate`` itself, one dynamic-threshold inverter (body on
``na_gate``) drives ``k_drive``, and a PMOS gated by ``na_gate`` charges
``k_gate`` straight from ``k_drive``, so ``R_k`` delays only the turn-off.
``M_k`` has its body on ``k_gate``, and the Schmitt pull-down pair has its body
on ``spike``, so it is at ``vss`` at the trip and lowered during the reset.
The leak reference went from 0.3 nA to 1.2 nA, the top of the budget's range,
because a larger leak lets a smaller charge per spike keep the 2 nA step
under 20 kHz.

Phases of one spike on the core bench (schematic, ideal tail) at slow,
0.36 V and 40 nA, for the first cut and each attempt. ``Q`` is the charge
per interval that the tail delivers net of the leak and of ``M_k`` after the
release:

.. list-table::
   :header-rows: 1

   * - Phase
     - Budget
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
   * - trip to ``M_k`` above the tail
     - 0.8 us
     - 2.00 us
     - 0.36 us
     - 0.80 us
     - 0.73 us
     - 0.74 us
   * - ``vmem`` reset
     - 0.8 us
     - 1.10 us
     - 0.45 us
     - 0.58 us
     - 0.53 us
     - 0.62 us
   * - Schmitt release
     -
     - 9.50 us
     - 0.44 us
     - 0.96 us
     - 0.99 us
     - 1.02 us
   * - time lost while ``M_k`` turns off
     - 0.9 us
     - 0.55 us
     - 0.36 us
     - 0.16 us
     - 0.17 us
     - 0.23 us
   * - ``vmem`` peak
     -
     - 614 mV
     - 481 mV
     - 511 mV
     - 476 mV
     - 515 mV
   * - ``Q``
     -
     - 342 fC
     - 78 fC
     - 69 fC
     - 90 fC
     - 96 fC
   * - rate
     - 240 kHz
     - 49.5 kHz
     - 276 kHz
     - 253 kHz
     - 237 kHz
     - 215 kHz

The first cut's column comes from the same bench with a longer run, and its
leak reference was 0.3 nA. The attempts were:

- Attempt 1: ``C_m`` of 7 x 7 um, dynamic-threshold potassium driver and
  ``M_k``, Schmitt pull-down pair with its body at ``vss``. At tt, 0.36 V
  and 2 nA it fired at 20.9 kHz with ``Q`` of 25 fC, and at fast, 0.36 V and
  2 nA it gave fewer than four spikes in the core bench's run.
- Attempt 2: ``C_m`` of 5 x 5 um, the Schmitt pull-down pair's body on
  ``spike``, a 1 um potassium pull-up. At tt, 0.36 V and 2 nA it fired at
  21.6 kHz with ``Q`` of 36 fC, over the 20 kHz limit.
- Attempt 3: ``C_m`` of 6.5 x 6.5 um for more charge at the low end, and a
  3 um potassium pull-up, which shortened the first phase by 70 ns. In the
  sweep at slow and 0.36 V the 40 nA step gave 237 kHz, but ``spike`` no
  longer fell to ground between spikes (lowest 0.10 V) and ``spike_b`` never
  rose above 76 mV, so the shifter gave one output pulse for nine spikes
  (``missed_spikes`` 9). The 24 um of Schmitt pull-down pair had its body on
  ``spike``, and its well and junctions were the largest load on that net.
- Attempt 4 (kept): the pair's body moved to ``k_drive``, which has the same
  sense during the spike and a stronger driver, and the potassium pull-up
  grew to 5 um to carry the extra load. ``spike`` and ``spike_b`` swing
  rail to rail again, and no spike is missed at slow or fast, 0.36 V.

The charge window of the budget is ``Q`` of 50 fC or more at tt and slow,
0.36 V (2 nA less the 1.2 nA leak, over 50 us, over 0.8), and at most
``(4.2 us - t_s) x 38.8 nA`` at slow, 0.36 V. With ``t_s`` of 2.2 us in
attempt 4 that is 78 fC for the 20% margin and 109 fC at the limit. The
window assumes one ``Q``, but ``Q`` grows with the tail. At 40 nA the tail
keeps charging ``vmem`` until ``M_k`` takes over, and ``vmem`` peaks at
515 mV at slow against 296 mV at tt and 2 nA. Attempt 4 gives 96 fC at slow
and 40 nA and 45 fC at tt, 0.36 V and 2 nA (17.7 kHz on the core bench).
Both ends meet their limits on the schematic (the sweep at slow, 0.36 V gives
215 kHz at 40 nA, and at tt, 0.36 V the 2 nA step is under 18 kHz), but
neither has the 20% margin of the budget. A shorter first phase is the lever
for both, since it cuts the overshoot charge and ``t_s`` at once.

On the extracted core (C only) the loop is slower. The wiring adds 24 fF
to ``vmem``, and each dynamic-threshold body adds its p-well to deep n-well
capacitance, 9 to 12 fF, to ``k_drive``, ``na_gate``, ``k_gate`` and
``spike``. Both ends of the sweep (``sweep_ends`` of the crossings
configuration, extracted, 0.36 V) gave:

.. list-table::
   :header-rows: 1

   * - Variant, extracted
     - slow, 40 nA
     - slow, 2 nA
     - tt, 2 nA
     - fast, 2 nA
   * - Attempt 4, ``C_m`` 6.5 x 6.5 um (full sweep)
     - 170 kHz
     - 12.6 kHz
     -
     -
   * - Attempt 5, Schmitt pair body at ``vss``, ``C_m`` 6.5 um
     - 188 kHz
     - 12.9 kHz
     -
     -
   * - Attempt 5 with ``C_m`` 5.5 x 5.5 um
     - 202 kHz
     - 14.7 kHz
     - 17.8 kHz
     - 29.9 kHz, 14 spikes missed
   * - Attempt 6 (kept), attempt 4 with ``C_m`` 5.5 x 5.5 um
     - 182 kHz
     - 14.4 kHz
     - 17.2 kHz
     - 11.7 kHz

Without the body on ``k_drive`` the Schmitt stage loses the hysteresis that
holds ``vmem`` down at fast, as in attempt 1, so attempt 5 fails at the low
end there.

From attempt 6, with the Wilson shifter in place, single changes were tried
at slow, 0.36 V and 40 nA (``sweep_ends``, extracted):

.. list-table::
   :header-rows: 1

   * - Change
     - slow, 40 nA
     - Outcome
   * - Potassium pull-up from 5 to 8 um (attempt 7, kept)
     - 192 kHz
     - fast, 2 nA still fires (12.0 kHz); ``k_gate`` rests at 0.86 mV at
       fast, 0.36 V
   * - Schmitt PMOS pair from 2 to 3 um
     - 204 kHz
     - no spike at fast, 0.36 V and 2 nA, since ``V_H`` rises
   * - Both of the above
     - 218 kHz
     - no spike at fast, 0.36 V and 2 nA
   * - Both, with the Schmitt NMOS pair at 18 um to hold ``V_H``
     - 197 kHz
     - fast, 2 nA at 8.5 kHz
   * - ``C_k`` from 5 x 5 to 4 x 4 um
     - 195 kHz
     - potassium time constant nearer its 50 ns floor at fast
   * - ``M_k`` fingers from 6 to 5 um
     - 194 kHz
     -
   * - Schmitt pair body on its own small inverter from ``na_gate``
     - 224 kHz
     - the inverter's 1 um pull-down never took the body below 0.3 V, so the
       upper trip fell, ``spike`` stayed high most of each interval and
       ``spike_b`` reached only 0.22 to 0.32 V; the shifter never reset (15 of
       15 pulses missed, also with the 6 um reset input and a 4 um
       ``spike_b`` pull-up)
   * - The same inverter with a 4 um pull-down, so the body swings
     - 218 kHz
     - 14 of 15 pulses missed at the output at 40 nA

The second and third rows ran with the first-cut shifter. The shifter does
not move this figure (192.0 kHz with the first-cut shifter and 191.9 kHz
with the Wilson shifter for the first row). Attempt 7 is kept. rate_highest
stays pending at 192 kHz at slow, 0.36 V on the extracted core, 4% short.
The last two rows show the next limit. Once the loop runs above about 200
kHz at slow, the low phase of ``spike`` shrinks under about 1 us,
``spike_b`` does not reach its rail in it and the shifter's reset input
cannot pull ``ls_out`` down, so a faster loop must come with a faster
``spike_b`` and reset path.

The nominal tail was found again on the extracted core with the tonic bench
at tt and 0.40 V: 7.6 nA gives 100.1 kHz.

Attempts 8 to 10
~~~~~~~~~~~~~~~~

To find where the extracted core loses its time, we ran the core bench's
measures by hand on the netlist that ``sweep_ends`` simulates (slow, 0.36 V,
40 nA, extracted core, ``M_k`` and ``M_na`` found by their terminals). In
attempt 7 the interval was 5.20 us: 0.65 us from the trip to ``M_k`` above
the tail, 0.59 us of reset, 1.61 us of release, 0.37 us lost while ``M_k``
turns off, and about 2 us of charge. The release was the longest phase.
Once ``vmem`` reached ``vss``, ``na_gate`` rose at 0.2 to 0.27 V/us, the
pull-up pair carrying 20 to 28 nA into about 110 fF, and ``k_drive`` began
to fall only when ``na_gate`` passed about 0.28 V. The low phase of
``spike`` lasted 2.1 us and ``spike_b`` reached its rail, so the
``spike_b`` edge did not limit the loop at this rate.

A stronger pull-up raises ``V_H``, and the 2 nA step at fast, 0.36 V is
what limits ``V_H``. Runs that stopped firing there settled at a DC point
with ``vmem`` at 0.26 V, ``na_gate`` sagged to 0.29 to 0.31 V, ``k_gate``
at 6 to 16 mV, ``M_k`` sinking 0.18 to 0.24 nA and ``M_na`` sourcing 0.31
to 0.34 nA. The net current into ``vmem`` goes to zero under the trip, and
the sag of ``na_gate`` lifts ``k_drive`` through the dynamic-threshold
driver, which holds that point. ``M_na`` with its body on ``na_gate`` adds
current as ``na_gate`` sags, which is the regeneration the published
circuit has, and it lets the 2 nA step at fast fire with a higher ``V_H``.

Single changes were tried first by hand on the extracted netlist of attempt
7, and then of attempt 8, with the device edited in the netlist and no new
extraction. The figures come from the ``sweep_ends`` decks of those runs at
0.36 V:

.. list-table::
   :header-rows: 1

   * - Change
     - slow, 40 nA
     - fast, 2 nA
   * - Attempt 7 as extracted
     - 192.2 kHz
     - 12.4 kHz
   * - Body of ``xp2`` on ``upper``
     - 200.6 kHz
     - 11.7 kHz
   * - ``xp3`` from 4 to 3 um
     - 189.8 kHz
     - 12.9 kHz
   * - ``xkd_n`` from 8 to 12 um
     - 192.4 kHz, 13 pulses missed
     - 12.5 kHz
   * - Schmitt NMOS devices at 0.75 of their width
     - 204.0 kHz
     - no spike
   * - ``xp2`` at 3 um with its body on ``upper``
     - 211.8 kHz
     - no spike
   * - The same with the body of ``M_na`` on ``na_gate``
     - 213.6 kHz
     - 12.3 kHz
   * - From attempt 8, ``xp1`` from 2 to 3 um
     - 216.3 kHz
     - no spike
   * - From attempt 8, ``xp1`` from 2 to 2.5 um
     - 211.0 kHz
     - 9.0 kHz
   * - From attempt 8, ``xp1`` at 3 um and ``M_na`` at 0.59 um
     - 216.3 kHz
     - 11.0 kHz
   * - From attempt 8, ``xp2`` from 3 to 4 um
     - 200.2 kHz
     - 11.2 kHz

The attempts, each built, extracted and run:

- Attempt 8: ``xp2`` at 3 um with its body on its source ``upper``, in an
  n-well of its own, and ``M_na`` with its body on ``na_gate``, in the
  n-well of ``xkd_p`` and ``xs_p``. ``C_m`` went from 5.5 to 5.7 um to take
  the 2 nA step at sf under 20 kHz. The first placement put the ``upper``
  well in the ``na_gate`` row beside ``M_na``. DRC then found n-well
  spacing errors (nwell.2a) between the two wells and the core grew to
  2906 um2, so the ``upper`` well moved to the end of the synapse row.
- Attempt 9: ``xp1`` from 2 to 3 um, ``M_na`` from 0.42 to 0.6 um, ``C_m``
  back to 5.5 um. The tonic bench of the core configuration gave 96.6 kHz
  at tt, 0.40 V and 7.6 nA, under the 97 kHz of main_typical, because the
  higher trips raise the charge per spike at tt.
- Attempt 10 (kept): attempt 9 with ``C_m`` of 5.3 um.

Phases of one spike on the core bench (``signoff sim signoff/azune.toml
core``, schematic, ideal wiring) at slow, 0.36 V and 40 nA. The sodium
current is taken into ``vmem`` at the trip:

.. list-table::
   :header-rows: 1

   * - Phase
     - Attempt 7
     - Attempt 8
     - Attempt 9
     - Attempt 10
   * - trip to ``M_k`` above the tail
     - 0.64 us
     - 0.59 us
     - 0.56 us
     - 0.56 us
   * - ``vmem`` reset
     - 0.48 us
     - 0.48 us
     - 0.46 us
     - 0.45 us
   * - Schmitt release
     - 1.02 us
     - 0.69 us
     - 0.55 us
     - 0.55 us
   * - time lost while ``M_k`` turns off
     - 0.24 us
     - 0.20 us
     - 0.17 us
     - 0.17 us
   * - ``vmem`` peak
     - 517 mV
     - 498 mV
     - 486 mV
     - 487 mV
   * - ``Q``
     - 79 fC
     - 82 fC
     - 81 fC
     - 79 fC
   * - sodium current at the trip
     - -0.001 pA
     - -0.04 pA
     - -0.26 pA
     - -0.26 pA
   * - rate
     - 249 kHz
     - 268 kHz
     - 285 kHz
     - 290 kHz

The same phases from the hand runs on the extracted core:

.. list-table::
   :header-rows: 1

   * - Phase, extracted
     - Attempt 7
     - Attempt 8
     - Attempt 9
     - Attempt 10
   * - trip to ``M_k`` above the tail
     - 0.65 us
     - 0.63 us
     - 0.61 us
     - 0.60 us
   * - ``vmem`` reset
     - 0.59 us
     - 0.60 us
     - 0.58 us
     - 0.57 us
   * - Schmitt release
     - 1.61 us
     - 1.16 us
     - 0.91 us
     - 0.91 us
   * - time lost while ``M_k`` turns off
     - 0.37 us
     - 0.32 us
     - 0.28 us
     - 0.28 us
   * - low phase of ``spike``
     - 2.09 us
     - 2.30 us
     - 2.29 us
     - 2.23 us
   * - interval
     - 5.20 us
     - 4.89 us
     - 4.55 us
     - 4.49 us

Note that at slow and 40 nA the trip comes with ``vmem`` at 0.38 to 0.40 V,
above ``vdd_n``, so ``M_na`` carries a fraction of a picoampere out of
``vmem`` there. It does nothing for the rate at 40 nA, as the design review
estimated, and its part is the upstroke at fast and low tails.

Both ends of the sweep (``sweep_ends`` of the crossings configuration,
extracted core, 0.36 V):

.. list-table::
   :header-rows: 1

   * - Attempt, extracted
     - slow, 40 nA
     - slow, 2 nA
     - tt, 2 nA
     - sf, 2 nA
     - fast, 2 nA
   * - Attempt 7
     - 192.25 kHz
     - 14.72 kHz
     - 17.60 kHz
     - 20.26 kHz
     - 12.40 kHz
   * - Attempt 8
     - 204.41 kHz
     - 13.81 kHz
     - 16.19 kHz
     - 18.91 kHz
     - 11.44 kHz
   * - Attempt 9
     - 219.67 kHz
     - 14.15 kHz
     - 16.33 kHz
     - 19.22 kHz
     - 11.31 kHz
   * - Attempt 10
     - 222.90 kHz
     - 14.52 kHz
     - 16.72 kHz
     - 19.67 kHz
     - 11.55 kHz

Attempt 10 meets rate_highest and the 2 nA step at sf. Its other figures,
all on the extracted core:

- The full sweep at slow, 0.36 V gives 222.9 kHz at 40 nA, no missed
  spike, and output edges of 1.33 ns rising and 4.30 ns falling.
- ``sweep_ends`` at tt, slow and fast, 0.40 and 0.44 V gives 2 nA rates
  of 12.97 to 15.72 kHz and 40 nA rates of 299.8 kHz or more. At the nine
  other crossings at 0.36 and 0.44 V the 2 nA step fires at 10.59 to
  17.46 kHz and no pulse is missed. The 2 nA step fires at fast, 0.36 V
  (11.55 kHz) and 0.44 V (13.43 kHz).
- The rest bench at fast gives 0 spikes and ``k_gate`` at rest of 0.80 mV
  at 0.36 V and 0.34 mV at 0.44 V.
- ``M_na`` sources 0.167 nA at rest at ff, 70 C and 0.44 V (the rest bench
  run by hand with its current saved, attempt 9, whose ``M_na`` is the
  same), against 0.116 nA for the plain 0.42 um device of attempt 7, so the
  leak loses 0.05 nA.
- ``signoff run signoff/azune_core.toml``: DRC clean, LVS match, reset
  level -9.4 mV or lower at every corner and supply (worst at fast,
  0.44 V), 322.8 fF of wiring and a core of 2750.6 um2. That is over the
  2500 um2 budget and 402 um2 more than in the final CI run, spent on the
  well on ``upper`` and the longer ``na_gate`` well.
- The tonic bench of the same run gives 98.8 kHz at tt, 0.40 V and 7.6 nA,
  and the shifter's delay over the spike width is 0.328 at worst (fast,
  0.36 V). Rates at the nominal tail run from 71.8 kHz (slow, 0.36 V) to
  109.2 kHz (fast, 0.36 V).
- The tonic bench with 30 mismatch samples at tt, 0.44 V gives a rate
  spread of 5.2%.
- Jitter is 0.37% at worst and power on the neuron rail 19.2 nW at tt,
  0.44 V (jitter and power benches at tt, slow and fast, 0.36 and 0.44 V).
  The start-up bench gives the first spike within 1.44 intervals, and
  still one output pulse during the ramp at every corner and supply.
- The model bench at tt gives an interval error of 6.4% (the limit is 10%).

Attempt 10 on the denser core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 8 to 10 were built on the earlier layout script. Moved onto the
denser core (see Layout), with ``xp2`` in its own n-well on ``upper`` in the
PMOS row and ``M_na`` in the ``na_gate`` n-well, the loop got faster and
three things failed (``signoff sim benches/crossings.toml``, extracted core):

- The 2 nA step at sf and 0.36 V fired at 21.31 kHz (``sweep_ends``) with
  ``C_m`` of 5.3 um. A ``C_m`` of 5.7 um gave 20.26 kHz. Fix: ``C_m`` of
  6 x 6 um, which gives 19.58 kHz there. At 0.40 and 0.44 V it gave 18.85
  and 18.13 kHz, run before ``xsb_p`` moved (the third item).
- The tonic bench at tt and 0.40 V gave 106.7 kHz at 7.6 nA with ``C_m`` of
  5.3 um and 97.8 kHz with 6 um. Fix: the nominal tail is 7.8 nA, which gives
  100.7 kHz on the final layout. ``tail_50khz`` and ``tail_150khz`` are 4.22
  and 11.62 nA (50.4 and 150.4 kHz).
- The well on ``upper`` took the PMOS row to 37.8 um and the core to
  1817.1 um2, over the 1800 um2 aimed at. Fix: the ``spike_b`` pull-up
  ``xsb_p``, whose body is ``vdd_n``, moved from the PMOS row into the
  island's ``vdd_n`` n-well beside its pull-down. The core is 1739 um2, with
  the deep row with ``R_k`` now its widest.

Sweep ends on the final layout (``sweep_ends``, 0.36 V): 230.57 kHz at
40 nA and 14.33 kHz at 2 nA at slow, and 19.58 kHz at 2 nA at sf. The
extracted capacitance of each loop node, read as in Layout from the netlist
of ``signoff run signoff/azune_core.toml``:

.. list-table::
   :header-rows: 1

   * - Net
     - Denser core, attempt 7 cells
     - Final, attempt 10 cells
   * - ``vmem``
     - 26.7 fF
     - 27.1 fF
   * - ``na_gate``
     - 30.1 fF
     - 31.4 fF
   * - ``k_drive``
     - 21.5 fF
     - 21.2 fF
   * - ``k_gate``
     - 23.2 fF
     - 23.5 fF
   * - ``spike``
     - 12.8 fF
     - 10.8 fF
   * - ``spike_b``
     - 5.6 fF
     - 3.1 fF
   * - ``upper``
     -
     - 6.6 fF
   * - Whole core
     - 211.8 fF
     - 205.5 fF

The device capacitors of the MIM plates are not in these sums, which count
the capacitors that extraction adds. The final column includes the 6 and
3 um ``spike_b`` inverter of the next section.

Shifter delay at tt on the final core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run on a clean clone at the commit "Give the denser core, the
power-up hold, the shifter delay at fs and the 1 us low phase in the design
notes, and add R6 to R9 and DR22 to the design review" failed the
shifter_delay row at tt and 0.44 V (0.3345 against 0.333), with every other
row met. The faster loop makes the spike narrower while the shifter's delay
stays, and at tt the reset input is still fully on while ``spike`` rises,
because ``spike_b`` falls only once ``spike`` is near 0.39 V. Changes made
by hand in the netlist of that run (tt, 0.44 V, 60 us):

- ``spike_b`` pull-down from 4 to 8 um: 0.323.
- The same at 12 um: 0.316.
- The 8 um pull-down and a 2 um spike inverter pull-up: 0.328.

The 8 um pull-down was built first, and ``make crossings`` then found one
missed spike at ss, 0 C, 0.44 V, which is the slow corner at 0.44 V, and at
ss, 0 C, low R and C, 0.44 V. The sweep at 40 nA starts from the loop's DC
point with ``syn_in`` at the rail, where ``spike`` sits at 0.20 V, about
half of ``vdd_n``. There the transient's operating point, found by gmin
stepping, had ``ls_out`` high, so the first spike had no rising edge of its
own. A ``.ic`` holding ``ls_out`` at ``vss`` through the operating point
only moved the fault: ``ls_out`` then crept up while ``spike`` sat at 0.21 V
and gave a 9.3 ns output edge just before ``spike`` crossed half its rail.
With a pull-up of 4 um as well (the 2 to 4 ratio of before) the same
happened, while the delay at tt, 0.44 V went to 0.311. The wider inverter
moves the point where the shifter trips towards half of ``vdd_n``, which is
what shortens the delay, and at the DC point that reaches the level where
``spike`` rests. ``sweep_ends`` at slow, 0.44 V (both steps) and the tonic
bench at tt, 0.44 V and fast, 0.36 V gave, for each size of ``xsb_n`` and
``xsb_p``:

.. list-table::
   :header-rows: 1

   * - ``xsb_n``, ``xsb_p``
     - Missed at slow, 0.44 V
     - Slowest output rise there
     - Delay over width, tt 0.44 V
     - Delay over width, fast 0.36 V
   * - 4 and 2 um (before)
     - 0
     - 1.56 ns (CI)
     - 0.334 (CI)
     - 0.330 (by hand)
   * - 5 and 2 um
     - 0
     - 1.50 ns
     - 0.329
     - 0.327
   * - 6 and 2 um
     - 1
     - not read
     - not run
     - not run
   * - 6 and 3 um (kept)
     - 0
     - 1.49 ns
     - 0.322
     - 0.323
   * - 8 and 4 um
     - 1
     - 9.29 ns (with the ``.ic``)
     - 0.311
     - 0.318

Fix: the ``spike_b`` inverter is 6 um (pull-down) and 3 um (pull-up), and
the benches start without an ``.ic``. ``sweep_ends`` with it gives no missed
spike and edges under 1.5 ns at slow, 0.36, 0.40 and 0.44 V, at ss, 0 C,
low R and C, 0.44 V and at tt, 0.44 V, with the 40 nA step at slow and
0.36 V at 230.6 kHz and its output fall at 3.91 ns. Note that the margin at
the DC point is not measured directly. The 6 and 3 um inverter passes where
6 and 2 um did not, so the level of ``spike`` at that point lies close to
the shifter's trip.

Level shifter that is not a Wilson mirror
-----------------------------------------

A Wilson current-mirror shifter was tried first, with two 7 um nfet_01v8_lvt
inputs, a pfet_01v8 Wilson mirror and a weak pull-up that restores the output
to ``vdd_io``. At tt and 0.40 V its output never fell. The restoring pfet_01v8,
even at W=0.42 um and L=4 um, sources about 3 uA with its gate at ground, while
the lvt reset input carries about 0.4 uA there and 40 nA at slow and 0.36 V.
Without the pull-up the Wilson output settles near ``vdd_io - |Vgs|``, about
0.8 V at slow, and takes about 1 us to get there.

The first cut then used a chain of current mirrors with self cut-off, a
footer on each input and keepers on a state node. Its delays on the shifter
bench were 47, 23 and 12 ns at tt, 353, 150 and 68 ns at slow and 10, 7 and
5 ns at fast (0.36, 0.40 and 0.44 V), but it was not the Wilson mirror of the
specification and its state node caused the ramp pulses below. It is replaced
by the shifter of the next section, which has no pull-up at all. Its output
stays a diode drop under ``vdd_io``, and the buffer is sized to read it.

Level shifter
-------------

The shifter follows S. Lütkemeier and U. Rückert, "A subthreshold to
above-threshold level shifter comprising a Wilson current mirror" (IEEE
Transactions on Circuits and Systems II, 2010). When ``spike`` rises, the set
input pulls ``mirror_in`` down and turns on the output device, whose current
comes through sixteen diode-connected pfet_01v8 units on ``mirror_rail``. The
mirror unit returns a sixteenth of that current to ``mirror_in``, so the loop
settles with ``ls_out`` charged at sixteen times the set current, and the
current dies away as ``ls_out`` reaches ``mirror_rail``, a diode drop under
``vdd_io``. When ``spike_b`` rises the reset input pulls ``ls_out`` to ``vss``.
With ``spike`` low the mirror carries only leakage, so the shifter holds no
state and its output follows the pins from power-up. The set input has its
body on ``spike``, which lowers its threshold while the spike is high, and a
clamp from ``ls_out`` to ``mirror_in`` keeps the output device near its
threshold while ``ls_out`` is up, so it lets go as soon as ``spike`` falls.
The buffer's first inverter (L=0.5 um, equal widths) trips at 0.65 V at slow
and 0.79 V at fast, against the 0.82 to 0.92 V that ``ls_out`` holds during
a spike at slow and 0.36 V, and draws 2.3 nA with ``ls_out`` at 0.9 V. At tt
the power bench gives 28, 30 and 37 nW on ``vdd_io`` at 0.36, 0.40 and
0.44 V.

Figures on the schematic shifter and buffer with the extracted core, from the
``tonic``, ``shifter`` and ``startup`` benches. The shifter bench column is the
worst delay over pulse width of its seven counted pulses, which are 0.6 to
1.4 us wide. The fight column is the largest ratio of the output device's
current to the reset input's current, each averaged over twentieths of the
time from ``spike_b`` at 90% of its rail to ``ls_out`` below 0.1 V, on a copy
of the tonic deck run to 60 us.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Spike width
     - Tonic ``delay_to_width``
     - Shifter bench
     - Fight
     - ``ramp_pulses``
   * - tt, 0.36 V
     - 532 ns
     - 0.282
     - 0.043
     - 0.17
     - 1
   * - tt, 0.40 V
     - 325 ns
     - 0.312
     - 0.023
     - 0.15
     - 1
   * - tt, 0.44 V
     - 213 ns
     - 0.323
     - 0.013
     - 0.13
     - 1
   * - slow, 0.36 V
     - 3098 ns
     - 0.094
     - 0.297
     - 0.12
     - 1
   * - slow, 0.40 V
     - 1430 ns
     - 0.107
     - 0.171
     - 0.13
     - 1
   * - slow, 0.44 V
     - 750 ns
     - 0.132
     - 0.118
     - 0.11
     - 1
   * - fast, 0.36 V
     - 212 ns
     - 0.314
     - 0.010
     - 0.25
     - 1
   * - fast, 0.40 V
     - 127 ns
     - 0.304
     - 0.007
     - 0.20
     - 1
   * - fast, 0.44 V
     - 82 ns
     - 0.287
     - 0.005
     - 0.17
     - 1

No pulse is missed on the shifter bench, and the sweep at slow and 0.36 V and
at fast and 0.44 V misses no spike, with output edges of 1.5 ns rising and
4.7 ns falling at slow and 0.29 ns both ways at fast. The falling edge at
slow is inside the 5 ns limit but not the 2.5 ns budget. The tonic bench's
operating point converges without gmin or source stepping at every corner
and supply.

The set input loads ``spike`` with 11.8 fF at fast and 10.7 fF at slow
(charge over swing with its drain held at 1.2 V, well included), against 8.0
and 6.2 fF for 4 um of gate at L=0.5 um, which is the pin's budget. Its body
also draws 29 nA from ``spike`` at ff, 70 C and 0.44 V while the spike is
high. The well junction is 7 fF of that, so a set input in the same p-well as
the chain's ``spike_b`` pull-down, whose body is also ``spike``, would fit the
budget.

The table is for the first Wilson cut, with a 2 um set input and a 4 um
reset input, on an earlier loop. The set input is now 4 um and the
reset input 6 um (notes below), and the README gives the tonic bench's
delay ratio from the last CI run.

Time step stalled by the deep n-well diode
------------------------------------------

The first Wilson shifter tied the set input's body to ``spike`` and gave its
p-well to deep n-well junction as the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` (3 x 3 um). In the whole
neuron at slow and 0.36 V the time step collapsed near 2.2 us, and at fast the
start-up bench wrote time points that did not increase. On the shifter bench
at slow and 0.36 V the step fell to 2 to 20 ps as soon as ``spike`` rose, and
``spike`` alternated by 0.4 mV from one time point to the next. The junction is
reverse biased throughout, so the fault is numerical. The kit's model has
``rs`` of 9e-10 Ohm, which ngspice divides by the instance's area of 9, so the
diode's inner node hangs on about 1e10 S and rings under trapezoidal
integration. With the diode replaced by a capacitor, the same run to 5 us
took 327 time points and 0.3 s.

Fix: the junction is a 7 fF capacitor from ``spike`` to ``vdd_io``. The kit's
diode gives 6.5 to 6.8 fF at slow and 4.3 to 4.6 fF at fast with 1.2 to 1.6 V
across it, which is the range in operation. Its leakage is left out, because
``spike`` never rises above ``vdd_n``. The start-up bench at fast now writes
increasing time points at every supply.

Set input too slow without the body tie
---------------------------------------

With the body at ``vss`` the set input was a 4 um nfet_01v8_lvt at L=0.5 um,
the pin's whole gate budget. On a copy of the tonic deck run to 60 us the
delay was 0.40 of the spike width at fast and 0.36 V, 0.44 at tt and 0.44 V
and 0.38 at fast and 0.44 V. ``spike`` rises at about 1.3 mV/ns at fast and
0.36 V, and ``ls_out`` only moves once sixteen times the set current exceeds
the reset current, while ``spike_b`` is still near its rail.

Fix: the body is tied to ``spike`` and the set input is 2 um at L=0.35 um,
which gives 0.31, 0.32 and 0.29 at those three points. A shorter or narrower
set input, a wider output device or a lower buffer trip made them worse or
moved them by less than 0.01, and 24 mirror units instead of 16 gained 0.015
at fast and 0.36 V.

Output device left on after a spike
-----------------------------------

In the plain Wilson mirror the set input pulls ``mirror_in`` to ``vss`` once
``ls_out`` is up, because the output device then carries nothing and the
mirror returns nothing. When ``spike`` falls the output device is fully on,
and as the reset input pulls ``ls_out`` down it sources the whole reset
current until the mirror has lifted ``mirror_in``, at a sixteenth of that
current. At slow and 0.36 V it sourced more than a third of the reset
current for 1.8 us, and ``spike_out`` fell 3.5 us after ``spike``. At fast and
0.36 V it was over a third for 69 ns.

Fix: a clamp the size of the output device, a pfet_01v8 with its source on
``ls_out`` and gate and drain on ``mirror_in``. While ``ls_out`` is low it is
off and the mirror keeps its full gain. Once ``ls_out`` is up it carries the
set current and holds the output device's gate about a threshold below
``ls_out``, so the output device recovers within tens of nanoseconds of the
fall of ``spike``. The largest fight is now 0.25 of the reset current, and
``spike_out`` falls 1.44 us after ``spike`` at slow and 0.36 V. The cost is the
set current drawn from ``vdd_io`` for the length of each spike. In the reset
state the output device leaks 10 nA at fast (2 to 6% of the reset current)
and 0.2 nA at slow.

Slow output fall at the slow corner
-----------------------------------

With the first buffer (first inverter pfet at L=1 um and nfet of 0.84 um,
output inverter of 1 and 2 um) the fall of ``spike_out`` took 6.1 ns at slow
and 0.36 V. There ``ls_out`` falls at about 1 V/us, and the long pfet charged
the output inverter's 4 fF of gate slowly. Fix: both first-inverter devices
are 0.42 um at L=0.5 um and the output inverter is 0.42 and 0.84 um. The fall
is 4.7 ns in the sweep at slow and 0.36 V and 0.29 ns at fast and 0.44 V.

With the loop of attempt 7 the fall at slow, 0.36 V read 4.9 ns, 2% inside
the limit. It is set by how fast the reset input pulls ``ls_out`` through
the first inverter's trip, not by the output inverter. A 1 um output nfet
gave 5.5 ns (more gate on ``ls_out_b``), and first-inverter devices at
L=0.25 um or 0.84 um wide gave 5.0 and 6.2 ns (``sweep_ends``, extracted
core, slow, 0.36 V). A reset input of 8 um gave 4.4 ns there, but the
shifter bench's ``spike_b`` driver, sized like the chain's, then no longer
lifted ``spike_b`` within the bench's short pulses at ss, 0 C and 0.36 V
("the measure tsb found nothing" in the crossings run). Fix: the reset input
went from 4 to 6 um, which gives 4.4 ns in the sweep at slow and 0.36 V and
passes the shifter bench there.

Shifter delay at fast after the loop changes
--------------------------------------------

With the loop of attempt 7 the spike at fast, 0.36 V is 133 ns wide, and the
first whole sign-off run gave a shifter delay of 0.349 of it there, over the
0.333 of the shifter_delay row. Fix: the set input went from 2 to 4 um
(four 1 um fingers, its well taken as 3 x 4 um, 9 fF). The tonic bench then
gives 0.321 at fast, 0.36 V, and 0.32, 0.31 and 0.40 at ff 70 C, ss 70 C
(0.44 V) and fs (0.36 V) of the crossings. The heavier ``spike`` slows the
shifter bench's own drivers at slow and 0.36 V, where ``spike_b`` no longer
crosses half its rail in some short pulses. The deck already counts such a
pulse as unmeasured, so the bench lists those measures as ones that may fail.

Shifter delay at fs
-------------------

At fs (fast NMOS, slow PMOS) the shifter's delay is 0.41 of the spike width
at 0.44 V, over the 0.333 of the shifter_delay row. The cause is the spike
edge, not the shifter. The tonic run at fs, 0.44 V (crossings configuration,
extracted core) shows ``na_gate`` falling from 0.36 to 0.17 V over about
300 ns. It tracks ``vmem``, which the nominal tail lifts at about 0.1 V/us,
instead of snapping, so ``spike`` rises over about as long as it is wide
(133 ns at half rail). ``spike`` is at 0.20 V at its half-rail crossing and at
0.39 V 60 ns later. The set input starts to pull ``mirror_in`` down once
``spike`` passes about 0.31 V, and ``spike_out`` rises with ``spike`` at 87%
of ``vdd_n``.

Each change below was made by hand in the netlist of that run, from the
larger cut of the power-up hold (the shifter's schematic swapped, or one
device of the extracted core edited, run for 60 us). The worst ratio of its
spikes is given:

.. list-table::
   :header-rows: 1

   * - Change
     - Spike width
     - Delay
     - Ratio
   * - None
     - 132.9 ns
     - 54.7 ns
     - 0.411
   * - The kept cut of the hold
     - 132.9 ns
     - 54.7 ns
     - 0.411
   * - Set input from 4 to 8 um, its well 14 fF
     - 129.3 ns
     - 49.8 ns
     - 0.385
   * - Set input at L=0.15 um
     - 132.2 ns
     - 61.2 ns
     - 0.463
   * - Set input at L=0.5 um
     - 132.8 ns
     - 54.8 ns
     - 0.412
   * - Spike inverter's pull-up from 1 to 2 um
     - 144.4 ns
     - 57.8 ns
     - 0.400
   * - A 0.42/1 um nfet_01v8 from ``mirror_in`` to ``vss`` gated by ``spike_b``, which pre-biases the mirror between spikes
     - 132.7 ns
     - 51.9 ns
     - 0.391
   * - The same at L=0.15 um
     - 132.9 ns
     - 54.3 ns
     - 0.408
   * - Reset input from 7 back to 6 um
     - 132.9 ns
     - 54.3 ns
     - 0.408

The same was tried on the netlists of the tonic runs at ff, 0 C, 0.44 V
(0.366 as run) and at tt with low R and C, 0.44 V (0.340 as run), where the
crossings of the core with the 4 um ``spike_b`` pull-down also missed:

- Spike inverter's pull-up at 2 um: 0.355 at ff, 0 C. At 3 um: 0.358.
- ``spike_b`` pull-down from 4 to 8 um, so that the reset input lets go
  sooner: 0.355 at ff, 0 C. At 4 um and L=0.25 um: 0.369.
- Both the 2 um pull-up and the 8 um pull-down: 0.332 at tt with low R and
  C, and 0.400 at fs, 0.44 V.

None reaches 0.333 at fs. The 8 um set input comes nearest, but it would double a
load on ``spike`` that is already over the pin's budget of 4 um of gate at
L=0.5 um (11.8 against 8.0 fF), so it is not kept. The pre-bias sets
``mirror_in`` only where the output device carries 24 times the bias, which
for a bias of picoamperes is far under its threshold. A fix needs the
Schmitt stage to regenerate at fs, so that ``na_gate`` falls in tens of
nanoseconds. The chain changes gain too little at fs, and a wider
``spike_b`` inverter moves the shifter's trip towards the level at which
``spike`` rests at the loop's DC point (see Shifter delay at tt on the
final core), so the row stays open at the crossings
(``crossing_shifter_delay`` in ``signoff/pending``).

Reset after a 1 us low phase
----------------------------

At 230 kHz at slow and 0.36 V the low phase of ``spike`` is 2.33 us or more
(sweep of ``make crossings`` at ss, 0 C, 0.36 V, 40 nA). The shifter bench
now also drives two 1 us pulses with a 1 us low phase between them and
counts their misses apart as ``pulses_missed_low``. At slow and 0.36 V it
misses the second pulse (``signoff sim signoff/azune.toml shifter --corner
slow,tt,fast --at vdd=0.36,0.44``). The bench's own driver takes about 1 us
to pull ``spike`` down to 0.07 V through the set input's and the
``spike_b`` inverter's load, so ``spike_b`` peaks at 0.06 V and ``ls_out``
stays at 0.8 to 0.98 V. Every other corner and supply of that run missed
nothing. Of the crossings, only ss, 0 C, low R and C, 0.36 V misses it as
well. It was listed as ``shifter_low_phase``.

Fix: the shifter bench now drives ``na_gate`` through 1 MOhm into copies of
the core's own spike inverters, at the wire loads of the extracted core plus
5 fF of route, so ``spike`` and ``spike_b`` have the edges that the chain
gives (see "Shifter bench that fought its own inputs"). With that driver the
landed shifter already took both 1 us pulses at slow and 0.36 V
(``pulses_missed_low`` of 0, development run), and the mended shifter of
"Output held high under overload and at a low neuron rail" keeps a reset
path of its own for low phases too short for ``spike_b``. In the CI run
named under "Current state" the pair was taken at every corner and supply.
The 150 ns pulses are still missed at slow and at tt, 0.36 V
(``pulses_missed_150`` of 2), where the copied spike inverter makes no
150 ns spike at all (``width_150_ns`` of 0 at slow, 0.36 and 0.40 V and at
tt, 0.36 V); the tonic spike at slow, 0.36 V is 1.85 us wide.

Operating point of the tonic bench
----------------------------------

With the first-cut shifter the tonic bench's operating point at slow, 0.36
and 0.40 V and at fast, 0.36 V converged only through ngspice's transient
fallback, because the shifter's state node had no defined level. With the
Wilson shifter, which holds no state, the last CI run's tonic bench
converged directly at all nine corner and supply points. Of its 90 mismatch
samples, 7 needed ngspice's dynamic gmin stepping and none the transient
fallback or source stepping.

Shifter bench that fought its own inputs
----------------------------------------

The shifter bench drove ``spike`` and ``spike_b`` from two independent
inverters with 8 um pfets and 2 um nfets. At slow each pin fell in about
1 us, so ``spike`` was still high long after ``spike_b`` had risen, and the
set and reset inputs fought, which the chain never does. For the 600 ns
pulses at slow and 0.36 V ``spike_b`` never fell below half its rail, and the
bench stopped with "the measure tsb found nothing". Fix: ``spike_b`` is an
inverter on ``spike``, as in the chain, and every driver device is
4 x (w=2 l=0.5) except the ``spike_b`` pull-up, which is 2 x (w=2 l=0.5).
The 150 ns pulses, counted apart, are still missed at slow and 0.36 V, where
the tonic spike is 3.1 us wide.

Output pulses while the rails ramp
----------------------------------

The start-up bench showed one output pulse at tt and slow, and four at fast,
while both rails were still ramping, with the first-cut shifter, whose state
node had no defined level until ``vdd_io`` was up.

The start-up measurement first took the earliest output pulse as the first
spike, so a glitch during the ramp read as zero intervals and hid a slow
start. It now counts only pulses that start after both rails are up, and
prints the earlier ones apart as ``ramp_pulses``.

With the Wilson shifter, which has no state, the bench still gives one pulse
at every corner and supply, because the chain asserts ``spike``
during the ramp and the shifter follows it. At slow and 0.36 V ``spike`` sits
at ``vdd_n`` and ``spike_b`` at 0.6 of it from the start of the ramp until
about 7 us, and ``spike`` only falls at 11 us. At tt and 0.40 V ``spike`` is at
``vdd_n`` and ``spike_b`` at 0.7 of it until 5 us. At fast and 0.44 V both pins
sit at 0.9 to 1.0 of ``vdd_n`` for the first 4 us, where the set input wins.
The runs below probed the cause at tt and 0.40 V, each giving one pulse:

- The spike inverter's nfet from 3 to 6 um, or its pfet at L=0.75 um, or
  its pfet's body on ``vdd_n``.
- The ``spike_b`` pull-down's body on ``vss``.
- The reset input with its body on ``spike_b``, like the set input.
- The set input's well capacitance returned to ``vss`` instead of
  ``vdd_io`` (a probe, not a layout that can be drawn).
- The reset input at 8 um (6 um kept, for the output fall).

Two effects add up. The set input's p-well sits in a deep n-well on
``vdd_io``, so the ramp of 0.18 V/us drives about 1.3 nA through its 7 fF
into ``spike``, more than the spike inverter sinks while ``vdd_n`` is under
0.25 V. Without that current ``spike`` stays lower than ``spike_b``, but the
Wilson mirror multiplies the set current by 16, so at inputs of 0.1 to 0.2 V
the set side still wins and ``ls_out`` follows ``vdd_io`` past the buffer's
trip. A fix needs either a set input whose well is biased from ``vdd_n``,
which adds a ``vdd_n`` pin to the shifter, or a reset path that overpowers
the mirror while ``vdd_n`` is low. Both change the block's interface or its
sizing against the delay.

Fix: a power-up hold in the shifter. A 1.5 x 1.5 um MIM capacitor from
``vdd_io`` lifts a node ``por`` with the ramp, and ``por`` turns on a
0.42 um nfet_01v8 from ``ls_out`` to ``vss``. The first rise of ``spike_b``
discharges ``por`` through a 0.84 um lvt device, and since ``spike_b`` is
high between spikes ``por`` stays at ``vss`` from then on. The hold needs no
``vdd_n`` pin and leaves the set and reset inputs as they were. It adds
0.42 um of drain to ``ls_out`` and 0.3 um2 of gate to ``spike_b``.

The start-up bench (``signoff sim signoff/azune.toml startup``, extracted
core with ``C_m`` of 6 um, before the ``spike_b`` pull-up moved into the
island) then gave no ramp pulse at any of the nine corner and supply points,
and the first spike 1.24 to 1.41 intervals after the ramp. At slow and
0.36 V ``por`` peaks at 1.40 V as the ramp ends and falls under 0.4 V at
17.2 us, 7 us after it, because the release device carries little at ss and
0 C with 0.36 V on its gate. The first spike comes at 25.1 us there. At fast
and 0.44 V ``spike_b`` rises at about 5 us and ``por`` is back at ``vss`` by
6 us. ``ls_out`` peaks at 0.23 V at 2 us, while ``vdd_io`` is at 0.40 V,
and no pulse reaches ``spike_out``.

A larger cut of the same hold (mirror unit at L=0.75 um for a gain of 24,
reset input of 7 um, hold device of 1 um and a 2 x 2 um capacitor) also gave
no ramp pulse at the nine points and left the delay at fs, 0.44 V at 0.411,
so the smaller cut is kept.

Output held high under overload and at a low neuron rail
--------------------------------------------------------

Two benches run the whole macro (core extracted, shifter and buffer as
transistors, ``spike_out`` into its inverter load) where the chip can take
it and the earlier benches did not. ``benches/overload.sp`` steps the tail
through 40, 80, 120 and 200 nA for 60 us each and prints per step the
core's spikes and the output pulses, ``missed_to_80na`` and
``longest_high_us``. ``benches/sequence.sp`` brings ``vdd_io`` up in 10 us,
then ``vdd_n``, the bench supply and both references over 1 ms, dips
``vdd_n`` to 0.1 V for 100 us at 1.1 ms and prints ``false_pulses``,
``longest_high_us``, the time from the end of the dip to the first output
pulse, and the spikes after the dip.

On the landed shifter, at the commit "Test the overload and sequencing
measurements" (``signoff sim signoff/azune.toml overload sequence --corner
tt,slow,fast --at vdd=0.36,0.40,0.44`` in a development run whose folder
was later lost), the benches printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (0.36, 0.40, 0.44 V)
     - slow
     - fast
   * - overload ``longest_high_us``
     - 0.47, 0.22, 0.12
     - 118.8, 2.94, 0.60
     - 0.11, 0.063, 0.042
   * - sequence ``false_pulses``
     - 1, 1, 1
     - 0, 1, 0
     - 3, 2, 2
   * - sequence ``longest_high_us``
     - 87.0, 86.4, 86.0
     - 103.7, 83.9, 102.4
     - 527.9, 456.5, 403.3

No spike to 80 nA went without a pulse. At slow and 0.36 V the 120 nA step
leaves a low phase of ``spike`` of about 0.67 us, in which ``spike_b`` rises
only to 0.23 V, and at 200 nA ``spike`` dips only to 0.11 V between spikes,
so the reset input never wins again and ``spike_out`` stays high through
both steps. The power-up hold is a timer from the ``vdd_io`` ramp: at fast
it lets go about 210 us in, with ``vdd_n`` near 0.07 V, where the set side
wins. During the dip the hold is long spent, and ``spike_out`` is high for
the whole dip at every corner.

Fix: a spike timeout and a rail sense in the shifter, which gains the pins
``vdd_n`` and ``ibias_leak``. A pfet_01v8 mirror on ``vdd_io`` charges the
node ``timeout`` with half of the leak reference (about 0.6 nA) while
``spike_b`` is low. A 2 um lvt device gated by ``spike_b`` clears it after
every spike. A 1 um nfet_01v8 on ``timeout`` pulls ``ls_out`` low once a
spike lasts some microseconds; its standard threshold keeps it off for the
charge of one spike at 80 nA. The rail sense sets a wide lvt pfet's leakage
against a long lvt nfet, both gated by ``vdd_n``, so that ``sense`` rises to
``vdd_n`` below a DC trip of about 0.21 V at tt and 0.32 V at ff, 70 C, and a
6 um lvt device on ``sense`` then pulls the mirror's gate down and charges
``timeout`` far faster. The mend adds 1 um of drain to ``ls_out`` and
0.7 um2 of gate to ``spike_b``. The power-up hold is kept for the ramp of
``vdd_io`` before ``vdd_n``.

The plan of the mend was reviewed before simulation (the design review,
"Review of the fourth landing and of the shifter's mend", M1 to M3). The
mend that was built differs from that plan after the attempts below and was
not reviewed again. Each attempt was run on the overload and sequencing
benches at slow and fast, 0.36 V (development runs whose folders were lost
with the machine):

#. A MIM capacitor on the timeout node, charged by a combined node of the
   hold and the timeout. At slow and 0.36 V 17 of the 18 spikes at 80 nA
   gave no pulse, because the charge left from one spike added to the next.
   Next: no MIM, the node's own capacitance.
#. No MIM, the timeout cleared by ``spike_b``. At fast and 0.36 V
   ``spike_out`` was high for 240 us during the ramp of ``vdd_n``, with
   ``spike_b`` at 0.96 to 0.995 of ``vdd_n``, so the timeout was cleared
   all the time (M1), and one pulse came during the ramp because the hold
   did not wait for ``spike_b``. Next: a sense that does not read the
   chain.
#. A stack gated by ``spike`` and ``spike_b``, sixteen times the unit, to
   charge the timeout when both sit high. At fast and 0.36 V ``spike_out``
   was high for 528 us, with ``spike`` anywhere from 0.47 to 0.99 of
   ``vdd_n``, and the timeout at tt took 10 us. Next: sense the rail
   itself.
#. Copies of the chain's inverters as a rail detector. They invert only
   above about 0.16 V, and at fast ``spike_out`` was again high for 240 us.
   Next: a leakage detector that needs no gain.
#. The leakage sense, with the bench's 64 um2 leak mirror. At tt the output
   was high for 9.3 us at the end of the ramp, since the mirror gave 0.05 of
   its 0.68 nA at 577 us and the timeout charged from nothing. Next: a
   4 um2 leak mirror on the sequencing bench, which follows a 1 ms ramp.
#. An lvt ``xtimeout``. The output fall at slow and 0.36 V went to 4.63 ns
   (the cause was not traced), and one a third narrower was high for
   5.69 us under overload. Next: a 1 um nfet_01v8, kept.

In the CI run named under "Current state" the mended shifter gave, at the
nine corner and supply points, no spike to 80 nA without a pulse and
``spike_out`` high for 3.01 us at most on the overload bench (slow,
0.36 V; 1.36 and 0.61 us at slow, 0.40 and 0.44 V, 0.47 us or less at tt
and 0.11 us or less at fast), and no false pulse and 4.53 us at most on the
sequencing bench (slow, 0.44 V; 3.32 to 3.95 us at tt, 3.79 to 4.53 us at
slow, 0.20 us at fast), with every spike after the dip given a pulse. At
slow and 0.36 V the 120 and 200 nA steps give no output pulse at all: the
timeout holds ``ls_out`` low while ``spike_b`` cannot rise between spikes,
so the output is silent there instead of held high. The shifter bench took
both 1 us pulses at every point. ``shifter_delay`` is 0.3265 at fast,
0.36 V (0.323 before), the output fall at slow, 0.36 V 4.38 ns (3.92 ns
before) and the rise at slow, 0.44 V 1.55 ns (1.49 ns before), from the
timeout's drain on ``ls_out`` and the clear's gate on ``spike_b``. The
1.8 V rail draws 41.9 nW at tt, 0.40 V (38.9 nW before), with half the leak
reference mirrored onto it. The crossings are in ``doc/crossings.rst``; one
of them misses (next note).

Pulses missed at 80 nA at ss, 0 C, low R and C
----------------------------------------------

``make -j4 crossings JOBS=2`` on the mended shifter (design of the commit
"Give the shifter a spike timeout and a rail sense, so its output is never
held high under overload or at a low neuron rail, and add the overload,
sequencing and low-phase rows") gave ``missed_to_80na`` of 17 at ss, 0 C,
low R and C, 0.36 V: 3 output pulses for the 20 spikes of the 80 nA step.
Every other crossing and supply missed none. At that crossing the 80 nA
step leaves a low phase of ``spike`` of 0.97 to 1.01 us, ``spike_b`` reaches
only 0.33 to 0.35 V in it, and the first output pulse of the step is
2.94 us long in a 3.1 us interval (a probe run of the crossing's overload
deck with ``spike_b``, ``timeout`` and ``ls_out`` written out; the pulses
at 40 nA are 2.8 us long in 4.0 us). The timeout charges
for the 2.1 us of each spike and ``xclear`` takes back only part of it in
the low phase, so ``timeout`` climbs from 0.51 V after the first spike to
the trip of ``xtimeout`` by the fourth and then holds ``ls_out`` low. The
charge and the clear both run through ``spike_b``, whose rise at ss, 0 C
and 0.36 V sets the time.

Attempts, each on the overload bench at that crossing (``signoff sim
benches/crossings.toml overload --corner ss_rc_low --at vdd=0.36``) and on
the overload and sequencing benches at slow, 0.36 V:

#. ``xclear`` of 4 um. 11 spikes missed, and ``spike_out`` stayed high for
   6.18 us over the first two spikes of the step, because the added gate on
   ``spike_b`` slowed its rise enough that ``ls_out`` was not reset in the
   first low phase. ``shifter_delay`` at fast, 0.36 V went from 0.3265 to
   0.3269.
#. ``xcharge`` of 0.5 um for half the charge. It carries 0.88 nA against
   0.61 nA at 1 um (DC run at ss, 0 C, the narrow pfet_01v8 conducts more),
   so the timeout came sooner: 14 spikes missed at slow, 0.36 V, where none
   were missed before.
#. ``xcharge`` at L of 8 um (0.23 nA in the same DC run). No spike missed
   at the crossing or at slow, but ``longest_high_us`` was 11.6 us on the
   overload bench and 9.0 us on the sequencing bench at slow, 0.36 V,
   against 5 us. A scan between them gave at L of 5 um 14 missed at the
   crossing and 5.15 us on the sequencing bench at slow, and at L of 6 um
   none missed at the crossing and 8.0 us on the overload bench at slow.

No charge current meets both rows with a clear gated by ``spike_b``: the
timeout has to trip inside 5 us at slow, and at the crossing the spike and
the shifter's own reset take up nearly the whole 3.1 us interval. The
design is kept as it was. The levers left are in the core, a floor on the
low phase of ``spike`` (the refractory time that the potassium gate sets)
or a faster rise of ``spike_b`` at slow, and both need the drawn core
changed. It is listed as ``crossing_overload_missed`` in
``signoff/pending``.

First spike held back by the bench's tail mirror
------------------------------------------------

With the nominal tail at 7.6 nA the start-up bench gave its first spike 3.7
to 4.3 intervals after the ramp, over the limit of three. The bench's tail
mirror was 64 um2, and its gate follows the bench supply up during the ramp
and then slews down by the reference current alone, about 0.8 V on 0.3 pF
at 7.6 nA, so the tail arrived some 30 us after the ramp. Fix: the tail
mirror is 16 um2 (w=1, L=16). The first spike then comes 1.4 intervals after
the ramp at tt, 0.40 V and at fast, 0.44 V.

Synapse bench
-------------

The synapse bench holds ``vmem`` with a source and sweeps ``syn_in`` around
``syn_ref`` at the nominal tail, on the extracted core. Its first runs
stopped twice. ngspice's ``meas`` has no ``deriv`` for a DC sweep ("function
'deriv' currently not supported"), so the slope is now taken with the
``deriv()`` function of the vector and read with ``find``. At fast and
0.44 V a ``find`` at ``vdd_n``, the last point of the sweep, was "out of
interval" because the summed steps fall just short of it, so both ends are
now read by index.

With ``vmem`` held at a quarter of ``vdd_n`` the output at full steering is
98.3% of the tail at tt and slow but 94.7% at fast and 0.44 V. There the
pair's common node is at 123 mV against 110 mV on ``vmem``, so the input
device has little drain voltage and the reference side, at half of
``vdd_n``, takes the rest. Held at an eighth of ``vdd_n`` it gave 98.2%, but
the mirror's output device then has less drain voltage and the offset grew
from 24 to 33 mV. We kept a quarter. We do not count this as a fault of
the macro, because in operation ``syn_ref`` is at ``vdd_n``, which holds the
reference side much further off.

Datasheet plots after the measurement cut
-----------------------------------------

``doc/plots.py`` was written against the measurement script before it was
cut, and the cut renamed its reader and changed what its sweep function
takes and returns. The merge of the two left ``make plots`` calling names
that no longer exist; no test ran the plots, so CI did not show it. The
committed PNGs were drawn before the cut. The script now calls the sweep
function and the reader as they are, and the synapse file is read by the
same reader with ``v-sweep`` as its scale, which also checks its columns
and that the sweep rises. ``tests/test_plots.py`` now draws both plots from
made-up runs with known rates, and fails on the script as it was. ``make
plots`` was run again on a sweep and a synapse run at tt and 0.40 V only
(extracted core); it drew both plots. The committed PNGs were not redrawn.

Array and event transmitter
---------------------------

The transmitter was written first, then its logic benches, its flow and the
array bench were built side by side. The figures are from the runs named in
the README.

Clock buffers removed by the flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first routed design had no sky130_fd_sc_hd__clkbuf_1 in front of the
toggle flops. The flow removes buffers that synthesis leaves, and the RTL's
instances went with them, so each toggle flop was clocked by ``spike_out``
itself.

Fix: the four buffers get dont-touch before the floorplan. The power grid's
global connect then skipped their supply pins, so they are released for that
step and kept again after it. The flow bench counts the buffers that are
left on their own ``spike_out`` with their supplies (spike_buffers, 4).

Clock buffer inputs over their max_transition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffers keep the slow edge of ``spike_out`` off the flops' clock pins,
but the kit's Liberty gives every input, the buffer's A included, a
max_transition of 1.5 ns. With the macro's worst 10 to 90% edges at slow
(rise 1.49 ns, fall 3.92 ns) set as the input transitions, OpenSTA reports
the four buffer inputs at the slow and at the fast Liberty. The toggle flops
act on the rise. A slow fall into an edge-triggered input can still glitch
under supply noise and give an extra toggle.

Not fixed. The lever is a faster fall at the macro's output, which comes
from the shifter's reset input and the buffer's long-channel first stage.
The slew rows stay in ``signoff/pending``. Since the shifter's spike timeout
the worst edges are 1.55 ns rising and 4.38 ns falling, so the rise is over
the 1.5 ns as well; the constraints take both, and the CI run named under
"Current state" still counts the same four pins at each Liberty.

Events lost and repeated in cosimulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``d_cosim``'s default output delay of 1 ns the array bench at slow
printed time reversal errors, lost one event and repeated four. Icarus had
already run past the end of an analog step when ngspice cut that step back
to the transmitter's output change, and the retried step started behind
it.

Fix: the transmitter's outputs reach XSPICE 30 ns late, and the analog step
is held to 20 ns, so an output change always lies beyond the end of its
step. The outputs still settle 19 ns before the next rising ``clk``. Both
numbers follow the 20 MHz clock. With them no run at tt, slow or fast
printed an error.

Unknowns from a concatenation in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``$isunknown`` returned 1 in Icarus 13 for some concatenations whose bits
were all known, so a check written that way reports unknown outputs that
are not there. Both logic benches gather the outputs on one wire and reduce
that instead.

Transmitter power over its estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan put the transmitter at 10 to 20 uW on ``vdd_io``. The routed
design draws 109 uW at tt in OpenSTA: 27.7 uW in a clock tree of five
clkbuf_16 that the flow built for 34 flops, 34 uW in the flops and 47 uW of
logic at OpenSTA's default activity, which overstates logic that moves a few
times per spike. The power is reported and not bounded. Clock gating and a
smaller clock tree are the levers if the chip needs less.

Layout
------

``azune_core`` is drawn by ``layout/azune_core.tcl``, which Magic runs from
``make layout`` to write ``build/layout/azune_core.mag`` and ``.gds``. Every
device comes from the kit's generators. The script reads each size from the
cells, so a re-size of ``C_m``, ``C_k``, ``R_k`` or any transistor needs no
layout edit. The placement is a list of rows at the top of the script, each
row a list of wells named by their body net and holding devices in order
(the ABBA groups included). The script checks it against the schematic's
device list and body nets. ``make layout-plot`` redraws ``doc/layout.png``
from the built GDS.

.. image:: layout.png

We place four rows, from the bottom:

- two rows of p-well holes in one deep n-well island, with ``R_k`` on the
  substrate beside the island,
- the PMOS row, with an n-well on ``vdd_n``, one on ``upper`` for ``xp2``
  (since attempt 8), one on ``na_gate`` for ``xkd_p``, ``xs_p`` and
  ``M_na``, and one on ``syn_tail`` for the input pair, an ABBA group with
  a dummy at each end,
- the synapse mirror on the substrate, also an ABBA group (sinks outside,
  diodes inside) with dummies.

The PMOS row follows the island as closely as the tracks between them allow
(its n-wells are 7.2 um from the deep n-well, where the rules ask for
4.5 um), and the mirror, which touches only ``vmem`` of the loop nodes, goes on
top. With the mirror row between the island and the PMOS row instead, every
loop trunk was about 7 um longer and the 40 nA step at slow and 0.36 V fired
at 204.0 kHz instead of 205.4 kHz (sweep ends below), at 1778.5 um2. A well
beside the island (here the resistor's) is moved right of the island's
widest row, and every well gets a tap at its left, and one at its right when
its devices are wider than 8 um.

The dynamic-threshold NMOS devices sit in holes of the n-well over the
island, one hole for each body net:

.. list-table::
   :header-rows: 1

   * - Row
     - Body net
     - Devices
   * - lower
     - ``k_gate``
     - ``M_k`` (``xk1``, ``xk2``)
   * - lower
     - ``k_drive``
     - Schmitt pull-down pair (``xn1``, ``xn2``)
   * - lower
     - ``vss``
     - Schmitt feedback ``xn3``
   * - upper
     - ``na_gate``
     - ``xkd_n``, ``xs_n``
   * - upper
     - ``spike``
     - ``xsb_n``

A tap on ``vdd_n`` at the end of the upper row ties the island's n-well and
the ring that the kit's deep n-well procedure draws. The ``spike_b``
pull-up ``xsb_p`` sits in that n-well, beside its pull-down. ``M_na`` moves to a
dynamic-threshold PMOS by one edit of the placement list: ``na`` goes from
the ``vdd_n`` n-well to the ``na_gate`` n-well of the PMOS row. We tried
this on a copy of the membrane cell with the body of ``xna`` on
``na_gate``. DRC was clean and LVS matched, at the same area.

Each source or drain column is strapped straight down on metal1 to a metal2
track of its own net below the row, and each gate contact straight up to a
track above it, so no two straps cross. ``vmem``, ``na_gate`` and
``spike_b`` take the tracks nearest the devices. ``vdd_n`` lies between
``na_gate`` and ``spike_b`` and the nets that switch against them
(``spike``, ``k_drive`` and ``k_gate``). A net with tracks at more than one
height gets a metal3 trunk, placed on a 0.75 um column grid where it adds
the least track. A trunk keeps 2.2 um from every other trunk whose span
overlaps, and stays clear of the MIM plates. ``C_m`` and ``C_k`` are
cap_mim_m3_1 stacked over the resistor. Their bottom plates join the ``vss``
trunk on metal3 at their left, and their top plates leave upwards on metal4
and turn to their trunks above each cell.

We ran ``signoff run signoff/azune_core.toml`` (extracted, C only) on the
previous layout and on this one, with the cells unchanged (``R_k`` of
320 um, ``C_m`` of 5.5 x 5.5 um, ``C_k`` of 5 x 5 um). The capacitance of
a net is the sum of the capacitors on it in the extracted netlist that the
run writes, so it counts the wiring, the well junctions to the deep n-well
and the coupling to every other net. The previous figures were read the same
way. They differ from the figures given here before, which came from an
earlier build with ``C_m`` of 6.5 x 6.5 um.

.. list-table::
   :header-rows: 1

   * - Item
     - Previous layout
     - This layout
   * - Core area (budget 2500 um2)
     - 2348.3 um2
     - 1783.3 um2 (39.5 x 45.1 um)
   * - ``vmem``
     - 32.2 fF
     - 26.7 fF
   * - ``na_gate``
     - 49.7 fF
     - 30.1 fF
   * - ``k_drive``
     - 30.4 fF
     - 21.5 fF
   * - ``k_gate``
     - 29.5 fF
     - 23.2 fF
   * - ``spike``
     - 30.9 fF
     - 12.8 fF
   * - ``spike_b``
     - 15.0 fF
     - 5.6 fF
   * - Whole core
     - 302.7 fF
     - 211.8 fF

DRC (KLayout deck and Magic full rules) gave no error, LVS matched 31
devices, and the planted fault ``mim_plate_open`` failed LVS as it should.
The sweep ends of ``benches/crossings.toml`` at slow and 0.36 V (extracted
core) went from 192.25 to 205.4 kHz at 40 nA and from 14.7 to 15.4 kHz at 2
nA, so both ends meet their limits there. With ``xna`` moved to the
``na_gate`` n-well on the copy of the membrane cell above, the same run gave
204.7 kHz and 15.3 kHz. The faster core also lifts the 2 nA step. The same
bench gave 18.3 kHz at tt and 0.36 V (17.6 kHz before), 16.3 kHz at tt and
0.44 V and 12.8 kHz at fast and 0.36 V, all under 20 kHz, but 21.2 kHz at sf
and 0.36 V (20.3 kHz before), where the 2 nA step was already over its
limit. The tonic bench of ``signoff/azune.toml`` at tt and 0.40 V (``signoff
sim``, extracted core) went from 101.3 kHz in the last CI run to 105.6 kHz
at the nominal tail, above the 97 to 103 kHz of main_typical. The nominal
tail has not been set again for the faster core.

The reset row of the core configuration gave these lowest ``vmem`` values
and rates at the nominal tail (tonic bench, extracted core, limit 40 mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.36 V
     - 0.40 V
     - 0.44 V
   * - tt
     - -47 mV, 105.1 kHz
     - -40 mV, 105.6 kHz
     - -27 mV, 106.0 kHz
   * - slow
     - -30 mV, 73.0 kHz
     - -52 mV, 80.4 kHz
     - -55 mV, 84.0 kHz
   * - fast
     - -26 mV, 121.6 kHz
     - -16 mV, 115.9 kHz
     - -11 mV, 110.2 kHz

We also rebuilt the core on copies of the cells with every transistor width
and ``R_k`` scaled by 1.5 and by 0.5 (0.42 um at least), and the sides of
``C_m`` and ``C_k`` by 1.25 and 0.75. Both passed DRC and LVS, at 2327.5 um2
and 1633.1 um2.

Resistor drawn short
~~~~~~~~~~~~~~~~~~~~

The first ``R_k`` was drawn as a snake of 16 segments of the schematic's
length over 16, and Magic extracted 97.8 um for 100 um. The extractor counts
each segment 0.13 um longer than drawn and the whole snake 4.29 um shorter.
A segment whose half length was off the manufacturing grid moved the result
again (203.5 um for 200 um).

Fix: the script draws each segment at ``(L + 4.29) / n - 0.13`` um on a
0.01 um grid. LVS then reads 320.07 um for 320 um. The same rule holds for
the snake of 18 segments of about 18 um beside the island, and gave
160.01 um and 480.11 um in the resize checks.

Resistor model of the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts the generator's resistor as the fixed-width
``sky130_fd_pr__res_high_po_0p35``, while the schematic gives the general
``sky130_fd_pr__res_high_po`` with ``w=0.35``. LVS matches either. With the
kit's ``libs.tech/ngspice`` library an operating point gives 356 kOhm for
the fixed-width model and 312 kOhm for the general one at 320 um and tt.
With the ``combined`` models that sign-off simulates, the two agree within
0.1% (319 kOhm at tt, 364 kOhm at hh and 272 kOhm at ll, 0.4 V across), so
the schematic can keep the general model and schematic and extracted runs
see the same ``R_k``. A schematic simulated with the older library should
name ``sky130_fd_pr__res_high_po_0p35`` instead.

Body taps that became n-taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deep n-well island left every p-well hole floating. LVS found the
NMOS bodies on unnamed wells, and Magic flagged the holes as having no
p-tap within 15 um (LU.2.1). The taps had been painted with their rows,
before the n-well was filled in over the island. Magic turns a p-tap under
new n-well into an n-tap, and erasing the n-well over the hole does not turn
it back.

Fix: taps are painted after all wells.

Spacing errors of the first rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The row n-well stopped below the PMOS gate contacts, where the generator's
  own n-well around each device goes higher, so notches between devices
  broke the 1.27 um n-well spacing (nwell.2a). The row n-well now covers the
  gate contacts.
- Taps 0.5 um from the poly resistor broke its spacing to diffusion
  (poly.9, rpm.3). The resistor now keeps 0.3 um more room on each side.
- An NMOS row of 34 um with taps only at its ends left devices more than
  15 um from a p-tap (LU.2). Every well now has a tap at its left end, and
  one at its right end when its devices are wider than 8 um.

Metal3 notches at a resize
~~~~~~~~~~~~~~~~~~~~~~~~~~

We rebuilt the core with ``C_m`` at 7 x 7 um and wider spike inverters, to
check that the script follows a re-size. LVS matched, but DRC found metal3
spacing errors (met3.2, m3.2) on the ``k_gate`` trunk. The larger ``C_m``
moved the ``C_k`` plate via3 to 0.1 um below a via2 of the same trunk. Both
metal3 pads are wider than the 0.3 um trunk, so the gap between them
formed a notch.

Fix: trunks are drawn 0.42 um wide, as wide as the via3 pad. The same
resize, and ``C_m`` at 4 x 4 um and 9 x 9 um with other inverter widths,
then pass DRC and LVS.

Body well left on an old net
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the loop moved the body of the Schmitt pull-down pair from ``k_drive``
to ``spike``, the script stopped with "a device with body spike is placed in
the k_drive well". The placement still had a ``k_drive`` hole for that pair.

Fix: the pair moved into the ``spike`` hole beside ``xsb_n``, and the
``k_drive`` hole was removed. When the loop later put the pair's body back
on ``k_drive`` (attempt 4), the ``k_drive`` hole returned in the placement
list. The core area then read 2348 um2 in the final CI run.

Top plate strap across the bottom plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trunks free to sit right of the MIM plates, the first metal4 strap
from each top plate ran right to its trunk. It crossed the metal4 column at
the right side of the generator's cell, which belongs to the bottom plate,
and LVS found ``vmem`` and ``k_gate`` shorted to ``vss``.

Fix: the top plate's strap leaves upwards from its contacts and turns to
the trunk 1 um above the cell. The plates are stacked 2 um apart to leave
room for the strap between them.

Metal2 notches beside a via2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DRC found metal2 spacing errors (met2.2) where a trunk's via2 landed less
than 0.4 um from a strap's via1 on the same track. Both pads are taller
than the 0.3 um track (0.36 and 0.38 um), so the gap between them is a
notch.

Fix: pads closer than 0.9 um along a track are joined at their full height.

Generated cells read at the wrong unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the resize check at half size, DRC found the resistor over the deep
n-well ring (poly.9, rpm.3, diff/tap.11) and LVS found ``k_drive`` split.
The script read every generated cell at half the unit (magscale 1 2). Magic
writes a cell that way only where its geometry needs it, and the 160 um
resistor came out in whole units, so it was read at half its size and
placed too far left.

Fix: the unit is read from each cell again.

Generated cells drawn into
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the new script stopped with "Can't rename cell ... because
that cell already exists". The row routine made the device cells as it went,
and loading each new cell to save it left that cell open for editing, so
the rows were painted into it.

Fix: the routine that makes a cell loads ``azune_core`` again once the cell
is saved.

Ideal wire loads in the schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS refuses the estimated wire loads (``cw_*``) of the synapse, membrane
and chain, because ideal capacitors cannot be drawn. They were removed from
those schematics once the core matched, and ``signoff/azune.toml`` now lists
``azune_core`` as the extracted leaf in place of its three children.

Core bench on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core bench read the ``M_k`` and leak currents by instance name
(``@m.xdut.xcore.xmembrane.xk1...``). The extracted core is flat and its
devices are renamed, so on the extracted core every run stopped with "no
such vector as 'ik'" and the reset row had no value.

Fix: the core configuration takes ``reset_level`` from the tonic bench,
which probes only nets. The core bench must measure the potassium and leak
currents without device names before it can run on the drawn core.

Reset level printed below zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lowest ``vmem`` is below ``vss`` at most corners (-61 mV at tt and
0.40 V on the tonic bench, extracted core). signoff refuses a figure that
meets a lone maximum only by its sign, so the core configuration lists
``vmem_min_mv`` as printed as it is.

Model
-----

The Morris-Lecar model in ``model/`` is fitted at each corner from block
runs of the netlist that sign-off simulates, with the drawn core extracted.
Its first cut fell short of the transistors, and each step below is a
failure that the comparison showed. The figures are from the model bench
(``signoff sim signoff/azune.toml model``) or from the same scripts run by
hand on the bench's netlist, with the errors at the 50, 100 and 150 kHz
tails.

Chain delay at the trip
~~~~~~~~~~~~~~~~~~~~~~~

With the Schmitt stage switching at its trip and no delay, the model's
intervals were 6 to 13% short at tt and 0.40 V (18.8, 8.8 and 5.8 us against
20.0, 9.9 and 6.7 us). On the macro's waveform ``na_gate`` crosses half rail
about 0.7 us after ``vmem`` passes the trip found on a slow ramp, and the
tail keeps charging ``vmem`` all that time, to a peak of 0.36 V against a
trip of 0.31 V.

Fix: the chain bench ramps ``vmem`` a second time at about the slope of the
nominal tail, and the model holds the old state for the delay measured
there (0.80 us at tt). The model came to 3 to 4% long at tt.

Coupling from the potassium gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's ``vmem`` stopped at 0 V after each spike, while the macro's
falls to -38 mV at tt. ``M_k`` has its body on ``k_gate``, so its drain
junction and gate together tie ``k_gate`` to ``vmem`` with 12 to 32 fF,
and the fall of ``k_gate`` pulls ``vmem`` below ``vss``. The rise of the
Schmitt output at the release takes another 6.7 fC out of ``vmem`` at tt,
through the ``k_drive`` swing on the Schmitt pull-down bodies.

Fix: a coupling capacitance against ``k_gate`` from small-signal runs at
nine levels, and the release charge from a 50 ns step of the Schmitt output
with ``k_gate`` held. A single coupling of 23.5 fF, the large-signal value,
overshot the undershoot at fast (-32 mV in the model against -12 mV in
the macro), because below about 0.2 V on ``k_gate`` the capacitance is half
as large and ``M_k`` no longer holds ``vmem``.

Branch currents that do not fit one EKV form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An EKV fit of ``M_k`` (specific current, threshold, slope and DIBL) missed
its own DC table by 14% rms at tt and 28% at fast, and by 40% at 0.1 V on
``k_gate``, where the potassium current turns off. A body-effect term or a
bend of the threshold with the gate left it at 20 to 30%. A device with its
body on its gate has a threshold that moves with the gate, and the slope
and drain dependence that follow do not take one set of constants.

Fix: both branches are tabulated on a 10 mV grid of gate and ``vmem`` and
interpolated as ``asinh(I / 1 pA)``. The sodium gate follows the Schmitt
stage's rising transfer below the trip, which removed 2% of the error at
fast, where ``na_gate`` droops 60 mV before the trip.

Capacitance from a tripped operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Between the trips the chain has two operating points, and ngspice found the
tripped one at some levels, where ``vmem`` sees 250 to 310 fF instead of
150 to 200 fF. Which one it found changed with the ngspice settings:
the same decks gave 4.4% at slow when run by hand and 11.6% under sign-off,
whose settings select the HSPICE compatibility mode.

Fix: a nodeset starts each operating point in the resting state, the deck
prints the Schmitt output with each capacitance, and only the levels where
the chain rests are kept. The capacitance is held at the last of them up to
the trip. The model then came to 7% short at tt and 8.5% short at slow, and
the fit of the potassium gate's decay was mended next.

Glitch at the reset step
~~~~~~~~~~~~~~~~~~~~~~~~

At slow the fit of the potassium gate's decay gave no delay and 4 us,
against 1.8 us and 0.84 us on the waveform. The 50 ns fall of ``vmem`` kicks
``k_gate`` through the same coupling for a few nanoseconds below 90% of the
rail, and the fit took that as the start of the decay.

Fix: the fit takes the first crossing of the lower level and the last
crossing of the upper level before it. The errors became 6.9% at tt, 5.9%
at slow and 5.6% at fast, all with the model long at fast and short at tt.

Planted fault that moved too little
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first slip planted in the leak block drew its output device at half the
reference's length. The lvt device's current does not follow 1/L at these
lengths, and the nominal rate at tt only fell to 97.7 kHz, inside the
main_typical row. The fault draws the output device at twice the width
instead, which doubles the leak (80.8 kHz at tt). The model's net input at
the 50 kHz tail then falls from 2.91 to 1.45 nA.
