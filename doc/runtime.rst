Run time
========

The CI run spends most of its time in the transient benches of ``signoff/violin_bridge.toml`` on the extracted
bridge and comparator. Those benches switch at 6.78 MHz with 1 ns gate edges, and ngspice takes nearly every
step at the deck's step limit, so the run time follows the simulated window divided by that limit. Each run
prints ngspice's "Total analysis time" in its ``run.log``. CI's budget is the sum of these times over every run
of the three configurations and their planted faults: 160 CPU-minutes or less with four corners, so that CI
ends within its 120-minute limit on a machine with two cores.

You sum them after ``make check`` with::

    grep -r --include=run.log "Total analysis time" build/signoff | awk -F'[:=]' '{split($1, p, "/"); b = p[3] "/" p[4] "/" p[5]; t[b] += $NF; n[b]++; s += $NF} END {for (b in t) printf "%-45s %3d %8.1f\n", b, n[b], t[b]; printf "%-45s %8.1f s, %.1f min\n", "all", s, s / 60}' | sort -k3 -n -r

Each line gives the configuration, ``spec`` or ``faults``, the bench or the planted fault, the number of
analyses (a deck with two or three transient runs counts each) and their seconds.

Merged fingers and preset starts
--------------------------------

CI's simulations now add up to well under the budget (section "Four corners", the runs of commits 92d84b5
and 57e53a7). Two changes did it: the drawn cells are simulated with their parallel fingers merged, and
the longest PCE and wake decks start from an operating point in place of a preset with ``uic``.

Magic writes each finger of a drawn device as a transistor of its own: 204 in the bridge and 198 in the
comparator, so the whole rectifier simulated 801 transistors, 600 of them in the bridge and the two
comparators. ``layout/merge_parallel.py`` writes the fingers that share model, width, length and nets as one
instance with ``m`` and ``mult`` set to their count. It first puts each finger's source and drain in one
order, with their junction areas and perimeters, and gives the merged instance the mean of them, so that ``m``
times the mean is each node's total. ``mult`` scales the kit's mismatch by one over the square root of the
count, as for one device of the total area. The bridge becomes 6 devices and each comparator 50, 307
transistors for the whole rectifier. ``make layout`` extracts each drawn cell (``signoff extract
layout/extract.toml``, capacitance only, the same netlist that signoff's own extraction gives) and merges it,
and ``signoff/violin_bridge.toml`` and ``signoff/comparator.toml`` name the merged netlist as the cell's
``extracted`` netlist. signoff's lvs check matches it against the schematic and its pex check counts its
wiring capacitance (670 fF in the comparator) before any bench simulates it. ``signoff/bridge.toml`` keeps
Magic's own extraction with wire resistance, and its planted layout slip builds the layout alone, since the
extraction's match refuses it before the merge.

On the same circuit at tt, ``pce_fast`` gave PCE 81.921%, VCR 0.9006, reverse charge 0.616% and the latest
opening 0.172 ns after the terminal's fall with the merged netlist (``signoff sim COPY pce_fast --corner tt
--samples 0 -j 1``, COPY a copy of ``signoff/violin_bridge.toml`` that named the merged netlists), against
81.917%, 0.9006, 0.616% and 0.174 ns with Magic's (``signoff sim signoff/violin_bridge.toml pce_fast --corner
tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0 -j 4``), and took 19.7 s of analysis against 59.2 s. Both ran
while four other runs shared the machine. ``comparator_dc`` at tt printed the same figures to the last digit
with both netlists (an inversion coefficient of 7.32562 at the fast tail). Each merged device takes one
mismatch draw in place of one draw per finger, so the mismatch samples are new draws of the same statistics
and not the circuits of the same sample numbers before.

The PCE and wake decks start from an operating point. The coil subcircuit ``coil_preset`` holds the tuning
capacitor at its loaded amplitude through a source in series with the EMF that steps to 0 V in 1 ps, the store
takes its preset by ``.ic``, and the reference's nodes take their operating point at tt as ``.nodeset``
guesses, from which each corner settles its own bias. With ``uic`` and initial conditions on those nodes
instead, WAKE fell within 1 ns at every corner, and the gates, opened by it, drew the store about 300 mV
down; with the guesses as ``.ic`` the operating point at ss_cold did not converge. Three decks changed:

- ``pce_fast`` runs 12 cycles, the last 5 measured, in place of 35 and 10. A trial deck of 20 cycles with the
  same start, run over the four corners and both sets of ten mismatch samples (``signoff sim COPY`` as above,
  on the comparator before MPFNC took four units), came within 0.02 points of PCE and 0.07 points of reverse
  charge of the 35-cycle deck. Its waves, cut to their first 12 cycles and measured over the last 5 with
  ``benches/measure.py``, came within 0.01 points of PCE, 0.05 points of reverse charge and 0.0003 of VCR of
  the same 20-cycle runs, with at most 0.48 mV of drift over the measured cycles (the measure refuses 2 mV).
  The 12-cycle deck itself gave 81.297%, 0.8799 and 7.364% at ss_cold against 81.273%, 0.8796 and 7.353%
  with 35 cycles on the same comparator.
- ``pce_slow`` runs 10 cycles, the last 5 measured, in place of 15. A trial of that window with the same start
  but no ``.nodeset`` gave PCE 90.287% at tt and 87.280% at ff_hot against 90.355% and 87.226%, with at most
  0.50 mV of drift, in 33 s against 65 s; the deck with the guesses gave 90.358% at tt.
- ``control_wake`` starts from an operating point on a rail of 0.90 V with WAKE guessed low, holds it for
  0.5 us, raises it to 0.96 V at 1 us and ramps it at 10 mV/us to 1.07 V at 12 us, and stops 13 cycles after
  WAKE. Without the guess the operating point at ff_hot found the reference awake at 0.90 V, inside the
  detector's hysteresis. A trial without the guess gave wake_v 0.99803 V and net_off_at_wake_ns 5.475 to
  5.693 ns at ss_cold against 0.99790 V and 5.499 to 5.712 ns before, and 1.00125 V and 3.293 to 3.491 ns at
  tt against 1.00123 V and 3.282 to 3.490 ns, in 100 s against 206 s at ss_cold. With the guess, ff_hot
  printed wake_v 1.0343 V and 0.025 to 0.252 ns (``signoff sim signoff/violin_bridge.toml control_wake
  --corner ff_hot --samples 0``).

``comparator_delay`` runs once, in ``signoff/comparator.toml``, whose rows ``net_turn_off_fast`` and
``net_turn_off_slow`` are the comparator's turn-off rows; it ran with the same figures in both configurations
before. ``benches/cases.toml`` keeps it for the crossings.

A 2 ns step limit in ``startup`` was tried and not kept: it moved t90_us by -3.4% at ss_cold and -1.5% at tt,
the final rail by -17 and -21 mV and WAKE 0.28 us later, for 5% and 18% less time.

Before the merge, with the shorter decks alone, the ``.ci/run`` of commit 1d08ead added up to 187.4
CPU-minutes, over the budget. With the merge nothing had to leave CI: the turn-off at the wake threshold over
its ten mismatch samples and the start-up with a 1.2 V coil, which that commit had moved to the special cases,
are rows of ``signoff/violin_bridge.toml`` again.

Four corners
------------

The ``.ci/run`` runs below were made in fresh clones with an empty HOME on eight cores, with the fourth corner
and the ten mismatch samples of ``pce_fast`` at ss_cold_high_coil, and nothing else running on the machine
except where said; the row of commit 67bafd6 is the project's CI on landing, of which only its exit and its
time are known.

.. list-table::
   :header-rows: 1

   * - Commit and setting
     - Simulations (CPU-minutes)
     - Whole run (minutes)
     - Verdict
   * - 5c73642: four runs at a time, ``pce_fast`` 20 cycles from the reference preset
     - 191.7
     - 50.7
     - exit 2: no value in two mismatch samples of ``pce_fast`` at ss_cold_high_coil (one not settled); two
       special-case runs shared the machine for its first minutes and two trial runs for about 3 minutes
   * - 1a2e001: four runs at a time, ``pce_fast`` 30 cycles from zero
     - 227.8
     - 59.6
     - exit 2: no value in mismatch sample 6 of ``pce_fast`` at tt (not settled, 2.03 mV)
   * - 5f3be45: one run a core, ``pce_fast`` 35 cycles from the reference preset, ``control_wake`` held at 0.97 V
     - 229.5
     - 33.5
     - exit 0, SIGNOFF OPEN
   * - 52c70de: as 5f3be45, ``control_wake`` held at 0.90 V again
     - 286.0
     - 40.6
     - exit 0, SIGNOFF OPEN; ``make pce_fast`` in another fresh clone shared the machine for its first 5 minutes
   * - 1d08ead: ``pce_fast`` 12 cycles, ``pce_slow`` 10 and ``control_wake`` from an operating point,
       ``comparator_delay`` once, the wake rows over mismatch and the 1.2 V coil out of CI
     - 187.4
     - 30.9
     - exit 2: ``inversion_fast`` missed at tt (6.83, MPFNC at one unit); two other processes shared the
       machine for its last 10 minutes
   * - 5659887: MPFNC at four units, the drawn cells' fingers merged
     - not summed
     - 5
     - exit 2: the bridge's planted layout slip failed in its build, because ``make layout`` now extracts and
       the extraction refuses the slipped layout; the fault builds the layout alone since
   * - 92d84b5: as 5659887, the fault building the layout alone
     - 56.4
     - 9.4
     - exit 0, SIGNOFF OPEN
   * - 57e53a7: as 92d84b5, the wake rows over mismatch and the 1.2 V coil in CI again
     - 63.0
     - 10.2
     - exit 0, SIGNOFF OPEN; one model run of about 80 s shared the machine
   * - 4ac7db1: as 57e53a7, with the model's command testbench at the four corners and its planted fault
     - 72.8
     - 12.8
     - exit 0, SIGNOFF OPEN
   * - 8f97bbe: as 4ac7db1, with the datasheet
     - 69.4
     - 12.6
     - exit 0, SIGNOFF OPEN, the same figures as 4ac7db1
   * - d0b253a: as 8f97bbe, the PCE decks' operating-point guesses in one include
     - 75.4
     - 13.4
     - exit 0, SIGNOFF OPEN, the same figures as 4ac7db1
   * - 67bafd6: as d0b253a, the comparator's mismatch repair, reverse charge over twenty mismatch samples at
       ss_cold and at ss_cold_high_coil
     - not summed
     - 20.5
     - exit 2: the planted slip ``pair_ratio_inverted`` not caught, its row without a value at ff_hot
   * - 39dc9c1: as 67bafd6, that slip in ``signoff/pending``
     - 123.9
     - 21.2
     - exit 0, SIGNOFF OPEN
   * - afc2ea3: the reference's NB diode at nine units and MPF0 at four, ``reverse_fast_cold_mismatch`` over
       fifty samples
     - 90.4
     - 15.0
     - exit 2: ``control_wake`` gave no value in one mismatch sample that started awake, the slip
       ``pair_ratio_inverted`` was caught, so its pending row matched nothing, and three rows of
       ``range_switch`` failed at ss_cold
   * - 1ffaa44: as afc2ea3, ``control_wake`` from a 0.75 V rail and the pending list brought up to date
     - 85.1
     - 14.4
     - exit 2: the three rows of ``range_switch`` at ss_cold
   * - ff28a9a: MPF0 as 2 x 2 units in series and parallel, MRF at four units again
     - 105.5
     - 17.7
     - exit 0, SIGNOFF OPEN, the figures of the README's results table; ``control_wake`` gave no value in one
       mismatch sample whose beta multiplier started without current, under the row's pending entry, and the
       bench changed after it; four debug runs of about a minute shared the machine
   * - c68dd10: as ff28a9a, ``control_wake`` with the dip of the rail, the documents
     - 90.3
     - 15.0
     - exit 0, SIGNOFF OPEN, the same figures as ff28a9a outside ``control_wake``, whose samples all woke

The run of commit ff28a9a adds up to 105.5 CPU-minutes and took 17.7 minutes, under both budgets: ``pce_fast``
took 1665.7 s over 74 analyses, ``startup`` 1020.6 s, ``control_wake`` 834.7 s, ``pce_slow`` 639.5 s,
``range_switch`` 422.0 s, the planted slip ``pair_ratio_inverted`` 382.8 s and ``model`` 356.3 s.

The run of commit afc2ea3 adds up to 90.4 CPU-minutes and took 15.0 minutes. ``pce_fast`` took 1437.6 s over 74
analyses, with its fifty mismatch samples at ss_cold, ``startup`` 690.4 s, ``control_wake`` 647.3 s, ``pce_slow``
609.1 s, the planted slip ``pair_ratio_inverted`` 336.2 s and the command testbench ``model`` 310.8 s. Only
short commands (a layout plot) shared the machine during it. The same ``control_wake`` deck took 1315.9 s in the
run of commit 39dc9c1; the cause of that difference was not traced. ``make reverse_spread``, outside CI, runs 201 analyses of ``pce_fast`` at
ss_cold, about 60 CPU-minutes (7 m 58 s on eight cores for commit afc2ea3).

The run of commit 39dc9c1 adds up to 123.9 CPU-minutes and took 21.2 minutes, under both budgets. From the
command above in its clone, ``pce_fast`` took 1318.5 s over 44 analyses and ``pce_slow`` 834.7 s over 35, each
with its twenty mismatch samples at the corner where its reverse charge is worst, ``control_wake`` 1315.9 s,
the command testbench ``model`` 494.4 s and the planted slip ``pair_ratio_inverted`` 447.5 s.

The run of commit 57e53a7 adds up to 63.0 CPU-minutes, under the 160 that CI must stay under, and took 10.2
minutes on eight cores. With the model, whose budget is 190 CPU-minutes, the run of commit 4ac7db1 adds up to
72.8 and took 12.8 minutes: the command testbench ``model`` took 317.8 s over its 52 ngspice analyses at the four
corners (about 80 s a corner: the block decks, then ``pce_fast`` and ``pce_slow`` on the same netlists), and the
planted slip ``pair_ratio_inverted``, which reruns it at the four corners on the patched comparator, 365.5 s.
Every other bench took within 10% of its time in the run of 57e53a7. The sum per bench of that run, from the
command above in its clone:

.. list-table::
   :header-rows: 1

   * - Configuration, spec or faults, bench
     - Analyses
     - CPU seconds
     - CPU minutes
   * - ``violin_bridge/spec/control_wake``
     - 14
     - 851
     - 14.2
   * - ``violin_bridge/spec/startup``
     - 14
     - 681
     - 11.3
   * - ``violin_bridge/spec/pce_fast``
     - 24
     - 563
     - 9.4
   * - ``violin_bridge/spec/range_switch``
     - 8
     - 441
     - 7.3
   * - ``violin_bridge/spec/function``
     - 8
     - 282
     - 4.7
   * - ``violin_bridge/spec/pce_slow``
     - 15
     - 186
     - 3.1
   * - ``violin_bridge/spec/wake_ramp``
     - 1
     - 169
     - 2.8
   * - ``violin_bridge/spec/driver_delay``
     - 2
     - 124
     - 2.1
   * - ``comparator/spec/comparator_delay``
     - 12
     - 111
     - 1.8
   * - ``violin_bridge/spec/driver_sleep``
     - 4
     - 102
     - 1.7
   * - ``violin_bridge/spec/wake_low``
     - 1
     - 97
     - 1.6
   * - ``violin_bridge/spec/driver_wake``
     - 4
     - 44
     - 0.7
   * - ``violin_bridge/spec/charged_store``
     - 4
     - 40
     - 0.7
   * - ``violin_bridge/faults/wake_stuck_low``
     - 4
     - 35
     - 0.6
   * - ``violin_bridge/spec/reference_wake``
     - 4
     - 34
     - 0.6
   * - ``violin_bridge/spec/comparator_dc``
     - 4
     - 12
     - 0.2
   * - ``violin_bridge/spec/ref_startup``
     - 4
     - 10
     - 0.2

The runs of 5f3be45 and 52c70de, before these changes, added up to 229.5 and 286.0 CPU-minutes. The same decks vary by about 20% from run to run: ``pce_fast``, unchanged between the
two, took 4669 s and 5676 s, and ``control_wake`` 2164 s with the 0.97 V hold and 3299 s with the 0.90 V one.
The sum per bench of the run of 52c70de:

.. list-table::
   :header-rows: 1

   * - Configuration, spec or faults, bench
     - Analyses
     - CPU seconds
     - CPU minutes
   * - ``violin_bridge/spec/pce_fast``
     - 24
     - 5676
     - 94.6
   * - ``violin_bridge/spec/control_wake``
     - 14
     - 3299
     - 55.0
   * - ``violin_bridge/spec/startup``
     - 14
     - 2906
     - 48.4
   * - ``violin_bridge/spec/range_switch``
     - 8
     - 1310
     - 21.8
   * - ``violin_bridge/spec/pce_slow``
     - 15
     - 1271
     - 21.2
   * - ``violin_bridge/spec/function``
     - 8
     - 766
     - 12.8
   * - ``violin_bridge/spec/wake_ramp``
     - 1
     - 546
     - 9.1
   * - ``violin_bridge/spec/wake_low``
     - 1
     - 354
     - 5.9
   * - ``comparator/spec/comparator_delay``
     - 12
     - 275
     - 4.6
   * - ``violin_bridge/spec/comparator_delay``
     - 12
     - 271
     - 4.5
   * - ``violin_bridge/spec/charged_store``
     - 4
     - 106
     - 1.8
   * - ``violin_bridge/spec/driver_delay``
     - 2
     - 103
     - 1.7
   * - ``violin_bridge/spec/driver_sleep``
     - 4
     - 79
     - 1.3
   * - ``violin_bridge/spec/comparator_dc``
     - 4
     - 77
     - 1.3
   * - ``violin_bridge/spec/reference_wake``
     - 4
     - 35
     - 0.6
   * - ``violin_bridge/spec/driver_wake``
     - 4
     - 33
     - 0.5
   * - ``violin_bridge/faults/wake_stuck_low``
     - 4
     - 31
     - 0.5
   * - ``violin_bridge/spec/ref_startup``
     - 4
     - 22
     - 0.4

``pce_fast`` (24 runs, 95 CPU-minutes), ``control_wake`` (14 runs, 55), ``startup`` (14 runs, 48) and
``range_switch`` (22) are the largest parts. What is left to try: moving the turn-off at the wake threshold over
its ten mismatch samples (about 23 to 39 CPU-minutes, a row that misses nominally) and the 1.2 V coil (5 CPU-minutes, below
the specified coil amplitude) to the special cases, running ``comparator_delay`` once instead of in both the
comparator's and the whole rectifier's configurations (4 CPU-minutes, identical figures in both), and a 2 ns
step limit in ``startup``, which times no edge (``signoff sim COPY su2 --corner tt,ss_cold --samples 0`` took
132 s and 137 s against 171 s and 161 s with the 1 ns limit in the first of these runs, with t90_us 1.5% and
0.5% shorter, the final rail 21 mV and 19 mV lower, and WAKE 0.28 us later at ss_cold). Together they save about 40
CPU-minutes, not enough on their own. Of them, ``comparator_delay`` now runs once, the 2 ns step limit in
``startup`` was tried again and not kept, and the two wake cases left CI in commit 1d08ead and came back in
57e53a7 once the merged fingers had cut the run (section "Merged fingers and preset starts").

Runs at a time
--------------

The machine has eight cores, and each ngspice run uses one thread, but the runs do not scale to eight at a
time. ``pce_fast`` at tt with its 30-cycle deck took 122.8 s of analysis alone (``signoff sim
signoff/violin_bridge.toml pce_fast --corner tt --samples 0 -j 1``) and 176.6 s with eight runs at a time
(the same bench among 52 runs of twelve benches at four corners, ``-j 8``). Two ``.ci/run`` runs were made
with ``signoff run ... -j 4`` (section "Four corners"). In the second, with the same 30-cycle ``pce_fast``,
that bench took 158.0 s at tt and 129 to 245 s over its 24 runs, and ``startup`` 124 to 227 s, against 165 to
231 s with eight at a time. Four at a time thus saved little CPU time, and the whole run took 50.7 and 59.6
minutes. ``make check`` therefore runs ``signoff run`` with its default, one run a core.

Shorter benches for the fourth corner
-------------------------------------

The fourth corner adds a run of every bench and ten mismatch samples of ``pce_fast`` at ss_cold_high_coil (row
``reverse_fast_high_coil_mismatch``). With the settings of the section "Transient settings" below as they
were before, ``signoff sim signoff/violin_bridge.toml range_switch control_wake function startup wake_low
wake_ramp driver_delay driver_sleep driver_wake charged_store pce_slow pce_fast --samples 0 --corner
tt,ss_cold,ff_hot,ss_cold_high_coil -j 8`` (extracted bridge and comparator, driver and reference on their
schematics) gave these analysis times per run, at eight runs at a time: ``pce_fast`` 177 to 203 s,
``startup`` 165 to 231 s, ``control_wake`` 178 to 222 s, ``pce_slow`` 51 to 103 s, ``function`` 196 to 285 s
for both ranges, ``range_switch`` 296 to 314 s for both runs, ``wake_ramp`` 542 s and ``wake_low`` 363 s at
ss_cold. Scaled to the runs of a whole sign-off (24 of ``pce_fast``, 14 of ``startup`` and of
``control_wake``, 15 of ``pce_slow``), that is about 250 CPU-minutes at eight runs at a time. Two benches
were tried, each compared with the run above at the same corners and the same circuit. One of them was kept,
and ``pce_fast`` changed its start.

``pce_fast`` now starts with the reference preset awake, at its operating point at tt, and runs 35 cycles, the
last 10 measured, in place of 30 cycles from zero. From zero the reference took about 3 cycles to raise WAKE,
and the passive start in between drew the tank about 1% below its driven amplitude, which the tank's Q of 30
restored over some 20 cycles (the coil's peak rose from 1.655 V at cycle 4 to 1.665 V at cycle 28 at tt). This
change does not save time. It came out of three trials:

- 20 cycles with the preset, the last 5 measured, ran in the first ``.ci/run`` of section "Four corners". At
  the four corners it moved PCE by at most 0.03 points and the reverse charge by at most 0.16 points (7.26%
  against 7.42% at ss_cold) against the 30-cycle deck (``signoff sim COPY pce_B --corner
  tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0``, where COPY is a configuration under ``build/`` that
  includes ``signoff/violin_bridge.toml`` and adds the trial deck as a bench). In mismatch sample 10 at
  ss_cold_high_coil, though, the rail fell from the 1.755 V preset to 1.696 V with a time constant of about 4
  cycles and still moved 3.08 mV over the last 5, so the measure refused the run as not settled. The same
  preset with 15 cycles had given 6.83% at ss_cold, 0.59 points below the 30-cycle deck.
- The 30-cycle deck from zero ran in the second ``.ci/run``. In mismatch sample 6 at tt the output moved
  2.03 mV over the 10 measured cycles, so the measure refused that run, and with it the three locked mismatch
  rows of ``pce_fast``.
- 35 cycles with the preset, the last 10 measured, ran over both sets of ten mismatch samples and the four
  corners (``signoff sim COPY pce_C --samples 10``). Every run settled, with at most 0.70 mV of drift at tt
  and 0.54 mV at ss_cold_high_coil, and at the four corners PCE, VCR and reverse charge came within 0.02
  points, 0.002 and 0.03 points of the 30-cycle deck (82.292%, 0.9000, 0.623% at tt; 81.312%, 0.8777, 7.446%
  at ss_cold; 80.714%, 0.9058, 0.563% at ff_hot; 84.344%, 0.9080, 2.084% at ss_cold_high_coil). Only sample
  6 at ss_cold_high_coil gave no value, because one of its gates no longer closes (the comparator's notes).

A ``control_wake`` rail held at 0.97 V for 3 us, in place of 0.90 V for 3 us and a climb at 40 mV/us to 0.96
V, then ramped at the same 10 mV/us to 1.07 V at 13 us, was tried and taken back. The reference's unit current
has settled within 3 us at 0.90 V already (0.210 uA at tt and 0.162 uA of 0.174 uA at ss_cold at 3 us).
``signoff sim COPY cw --corner tt,ss_cold,ff_hot --samples 0`` gave wake_v 1.0012, 0.99667 and 1.0342 V and
net_off_at_wake_ns 3.213 to 3.402, 5.369 to 5.583 and 0.045 to 0.330 ns, against 1.0012, 0.9979 and 1.0343 V
and 3.200 to 3.408, 5.371 to 5.585 and 0.038 to 0.327 ns before, with closings_at_wake 1 in every run, and
WAKE came about 2.5 us sooner in each run. In the ``.ci/run`` of commit 5f3be45, though, mismatch samples 5 and
7 at ss_cold raised WAKE at 0.970 V, during the hold, so their openings were timed on a flat rail and not on the
ramp through their threshold. The lowest WAKE of the samples had been 0.984 V on the circuit before the
driver's S enable chain, whose added devices change the draws of the later devices. The rail holds 0.90 V
again.

``function`` now runs its slow range for 30 cycles in place of 40. WAKE rises by cycle 14 at every corner, so
the 10 measured cycles start at least 6 cycles after it. ``signoff sim COPY fn --corner
ss_cold,ss_cold_high_coil --samples 0`` gave pulses_per_cycle 1 and no F closing in the slow range at both.

``startup`` keeps its 70 cycles: from an empty store and a coil at rest the tank needs them, and its final
drift of 6.9 to 9.5 mV over the last 20 cycles is already about two thirds of the 1% at which the measure
refuses a figure. ``range_switch``, ``wake_ramp`` and ``wake_low`` time their windows from the events that they
judge, and were not shortened.

Measured CI runs
----------------

Four ``.ci/run`` runs in fresh clones on eight cores with the settings below, each with an empty HOME. The
comparator's own configuration uses KLU in the last three.

.. list-table::
   :header-rows: 1

   * - Run
     - Whole run
     - ``signoff/comparator.toml`` rows
     - ``signoff/violin_bridge.toml`` rows
     - Other work on the machine
   * - Comparator with its clamp, before the driver changes
     - 35.3 min
     - 287 s
     - 1800 s
     - crossings, two ngspice runs at a time
   * - With the first driver interlock
     - 28.6 min
     - 220 s
     - 1453 s
     - three special-case runs in the first 14 minutes
   * - With the second driver interlock
     - 30.7 min
     - 232 s
     - 1574 s
     - none
   * - Final circuit, interlock taken out
     - 30.6 min
     - 194 s
     - 1609 s
     - two schematic runs at a time for the README for the first 13 minutes
   * - Same circuit, ``control_wake`` ramp shortened and the longest benches moved up
     - 26.1 min
     - 198 s
     - 1329 s
     - none

The last run took 26.1 minutes, under the 30-minute aim, and its rows used 9677 CPU seconds of analysis
against 11518 in the run before it. The rows of ``signoff/violin_bridge.toml`` take about 22 minutes of it,
and ``control_wake`` (13 runs) is still their largest part.

Transient settings
------------------

The settings of the present decks, and the runs of each in one whole sign-off with four corners. Every deck
simulates the drawn cells with their fingers merged (section "Merged fingers and preset starts").

.. list-table::
   :header-rows: 1

   * - Testbench
     - Window
     - Step limit
     - Runs in a whole sign-off
   * - ``startup``
     - 70 cycles at 6.78 MHz from an empty store, the last 20 measured
     - 1 ns
     - 14 (four corners, ten samples at tt)
   * - ``control_wake``
     - up to 12 us from an operating point: rail held at 0.90 V for 0.5 us, raised to 0.96 V at 1 us and ramped
       on at 10 mV/us, stopped 13 cycles after WAKE
     - 0.25 ns
     - 14 (four corners, ten samples at ss_cold)
   * - ``pce_fast``
     - 12 cycles at 6.78 MHz from an operating point with the tank, store and reference preset, the last 5
       measured
     - 0.25 ns
     - 24 (four corners, ten samples at tt, ten at ss_cold_high_coil)
   * - ``pce_slow``
     - 10 cycles at 125 kHz from the same operating point, the last 5 measured
     - 20 ns
     - 15 (four corners, ff_hot with a 1.5 V coil, ten samples at tt)
   * - ``function``
     - 20 cycles at 6.78 MHz, then 30 cycles at 125 kHz from an empty store
     - 0.5 ns and 20 ns
     - 4
   * - ``range_switch``
     - 45 cycles with RANGE switched, then 30 cycles with RANGE held low
     - 0.25 ns
     - 4
   * - ``charged_store``
     - 5 us
     - 1 ns
     - 4
   * - ``driver_delay``
     - 9.3 us
     - 1 ns
     - 2
   * - ``wake_ramp``
     - 28 us, the field ramped over 20 us
     - 0.5 ns
     - 1 (ss_cold)
   * - ``wake_low``
     - 20 us with a 1.2 V coil
     - 0.5 ns
     - 1 (ss_cold)
   * - ``comparator_delay``
     - three runs: two fast cycles, 1.75 periods of the slow sine, and the trip-point ramps
     - set per run in the deck
     - 4 in ``signoff/comparator.toml``
   * - ``model``
     - the block decks of the model's fit, then ``pce_fast`` and ``pce_slow`` as above
     - as in each deck
     - 4, and 4 more for its planted fault

The subsections below record how earlier settings were chosen, with the decks of their time.

Every bench of the configuration uses Gear integration and the KLU solver. Before these changes the solver
was Sparse, ``startup`` had a 0.25 ns step limit, ``control_wake`` held the rail at 0.85 V and ran for 25 us,
``pce_fast`` and ``pce_slow`` ran 40 cycles, ``pce_slow`` had a 10 ns step limit and ``charged_store`` a
0.1 ns one.

The planted fault ``wake_stuck_low`` is aimed at row ``wake_rise``, which ``reference_wake`` measures in
about 7 s a corner. It was aimed at ``function_typical`` before, and that fault run took 349 s. With the
patch applied in a copy of the project, ``signoff sim signoff/violin_bridge.toml reference_wake --corner
tt,ss_cold,ff_hot --samples 0`` finds no rail at which WAKE rises at any of the three corners. The same
command on the project meets ``wake_rise`` at all three, with WAKE rising at 1.002 V to 1.040 V on the
reference's schematic.

How the settings were checked
-----------------------------

Each setting was compared with the one before it at tt and at the corner where its rows are closest to their
limits. The runs were ``signoff sim COPY BENCH --corner CORNER --samples 0 -j 3``, where COPY is a copy of
``signoff/violin_bridge.toml`` under ``build/`` that holds the earlier decks as extra benches, so that both
decks of a pair ran in the same command. The bridge and the comparator are extracted layouts (capacitance
only), and the driver and the reference are schematics. The machine was shared with other work, so one
deck's analysis time varies by about 20% from run to run (``pce_fast`` at tt took 90 s in one run and 111 s
in another). Each pair below ran in the same command.

The accepted change had to move every judged figure by less than 0.2 points of PCE, 0.005 of VCR, 0.3 points
of reverse charge, 0.05 ns of a delay and 2% of a start-up time.

The solver
~~~~~~~~~~

The earlier decks ran with Sparse and with KLU at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures, Sparse
     - Figures, KLU
     - Analysis time (s)
   * - ``pce_fast``
     - pce_pct 78.154, vcr 0.8283, reverse_pct 10.087
     - 78.158, 0.8283, 10.070
     - 176 to 129
   * - ``startup``
     - final_v 1.4079, t_wake_us 2.5048
     - 1.4079, 2.5048
     - 341 to 244
   * - ``control_wake``
     - net_off_at_wake_ns 2.010 to 2.166
     - 2.010 to 2.166
     - 321 to 251

``startup``
~~~~~~~~~~~

The window stays at 85 cycles, because a start-up that takes close to the 10 us limit needs it. The step
limit goes from 0.25 ns to 1 ns. On the extracted comparator ``t90_us`` is not printed at any corner,
because the final rail is below 0.85 of the coil's amplitude. The rise to 90% of the final rail in the table
is taken from the same waveform with the functions of ``benches/measure.py`` (the cycle mean of the store
against the mean of the last 20 cycles), without that check. Every gate closes once per cycle in the last 20
cycles of each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.25 ns: final_v, rise to 90%, t_wake_us
     - 1 ns
     - Analysis time (s)
   * - tt
     - 1.4079 V, 2.972 us, 2.5048
     - 1.4098 V, 2.999 us (+0.9%), 2.5074
     - 244 to 135
   * - ss_cold
     - 1.2623 V, 3.025 us, 3.1753
     - 1.2627 V, 3.044 us (+0.6%), 3.1788
     - 247 to 101

``control_wake``
~~~~~~~~~~~~~~~~

The rail now starts at 0.90 V, the least wake threshold that row ``wake_rise`` allows, in place of 0.85 V,
and ramps at the same 10 mV/us to the same 1.07 V, so it crosses the wake threshold at the same rate. The run
still ends where the ramp reaches 1.07 V, so the cycles after WAKE fit at ff_hot as before. WAKE rises on the
same rail, and the 11 openings after WAKE move by at most 0.012 ns each.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.85 V, 25 us: wake_v, net_off_at_wake_ns
     - 0.90 V, 20 us
     - Analysis time (s)
   * - tt
     - 1.0012 V, 2.010 to 2.166
     - 1.0012 V, 2.016 to 2.164
     - 251 to 214
   * - ss_cold
     - 0.9978 V, 4.050 to 4.211
     - 0.9978 V, 4.058 to 4.201
     - 279 to 217
   * - ff_hot
     - 
     - 1.0343 V, -0.471 to -0.274, 11 openings in the run
     - 205

``closings_at_wake`` is 1 in every run.

The ten mismatch samples at ss_cold ran with the new ramp only (``signoff sim signoff/violin_bridge.toml
control_wake --corner ss_cold --samples 10 -j 3``, extracted comparator). WAKE rose on rails from 0.984 V to
1.028 V, at least 84 mV above the ramp's start, and each run took 210 s to 246 s. In sample 8 neither gate
closed after WAKE (a 1.011 V rail), so the measure found no opening and the run gave no figure. That sample
was not run with the earlier ramp, so whether it behaved the same way before is not known.

The rail now climbs from 0.90 V to 0.96 V at 40 mV/us after the same 3 us hold, and ramps on at 10 mV/us from
there, so the run ends at 15.5 us in place of 20 us. The lowest WAKE of the mismatch samples at ss_cold in the
last CI run came at 0.984 V, above the end of the faster segment, so every run crosses the wake threshold at
the same 10 mV/us as before. The runs below were made with ``signoff sim signoff/violin_bridge.toml
control_wake --corner tt,ss_cold,ff_hot --samples 0 -j 3`` on the extracted comparator. The first columns
come from the last CI run with the 20 us ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 us: wake_v, net_off_at_wake_ns, analysis time (s)
     - 15.5 us
   * - tt
     - 1.0012 V, 2.636 to 2.792, 238
     - 1.0012 V, 2.617 to 2.780, 165
   * - ss_cold
     - 0.9978 V, 4.546 to 4.720, 253
     - 0.9979 V, 4.557 to 4.728, 155
   * - ff_hot
     - 1.0343 V, 0.324 to 0.543, 230
     - 1.0343 V, 0.330 to 0.556, 175

The worst opening moves by 0.008 to 0.013 ns, and ``closings_at_wake`` is 1 in every run.

Order of the runs
~~~~~~~~~~~~~~~~~

In the CI run before this change the runs of ``signoff/violin_bridge.toml`` ended roughly in the order of
its benches, with ``control_wake``, the last bench in the file, ending last. Its last two mismatch samples ran
alone for the final 159 s of the rows, while six cores stood idle, and the single ``wake_ramp`` run (694 s of
analysis) ended only 200 s before them. The three longest benches (``control_wake``, ``wake_ramp`` and
``wake_low``) now come first in the file. In the next CI run the benches of the locked rows still ran first,
and the project's own benches followed in the order of the file, so ``control_wake`` and ``wake_ramp`` started
right after the locked rows. The last run then ended 38 s after ``wake_ramp``.

``pce_fast``
~~~~~~~~~~~~

The run now has 20 cycles to settle in place of 30 before the same 10 measured ones. The preset store lies
about 200 mV above the final rail at ff_hot, where the output drifts 1.07 mV over the measured cycles, under
the 2 mV at which ``benches/measure.py`` rejects the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - 40 cycles: pce_pct, vcr, reverse_pct, ictl_ua, drift_mv
     - 30 cycles
     - Analysis time (s)
   * - tt
     - 78.158, 0.8283, 10.070, 113.75, 0.33
     - 78.161, 0.8280, 10.045, 113.78, 0.33
     - 129 to 111
   * - ss_cold
     - 78.480, 0.8418, 12.766, 86.36, 0.14
     - 78.513, 0.8418, 12.678, 86.51, 0.22
     - 148 to 89
   * - ff_hot
     - 75.883, 0.7936, 8.786, 152.66, 0.52
     - 75.893, 0.7932, 8.745, 152.59, 1.07
     - 132 to 104

``pce_slow``
~~~~~~~~~~~~

The step limit goes from 10 ns to 20 ns and the run from 40 to 30 cycles, with the same 5 measured. The
row closest to its limit is ``pce_slow_hot_low_coil`` (ff_hot with a 1.5 V coil).

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 ns, 40 cycles: pce_pct, vcr, reverse_pct, ictl_ua, drift_mv
     - 20 ns, 30 cycles
     - Analysis time (s)
   * - tt
     - 90.136, 0.9136, 0.853, 3.418, 0.08
     - 90.107, 0.9135, 0.838, 3.433, 0.15
     - 145 to 61
   * - ff_hot
     - 86.546, 0.9199, 0.238, 8.227, 0.07
     - 86.471, 0.9197, 0.241, 8.266, 0.17
     - 143 to 69
   * - ff_hot, vcoil 1.5 V
     - 85.693, 0.9069, 0.183, 6.117, 0.00
     - 85.656, 0.9068, 0.183, 6.128, 0.03
     - 160 to 61

``charged_store``
~~~~~~~~~~~~~~~~~

The step limit goes from 0.1 ns to 0.25 ns. The 3.8 mA spike when WAKE rises lasts under 0.5 ns, and its
10 ns mean moves by under 0.1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 ns: i_ip_mean_ua, i_ip_peak_10ns_ua
     - 0.25 ns
     - Analysis time (s)
   * - tt
     - 30.546, 548.06
     - 30.537, 547.89
     - 147 to 69
   * - ff_hot
     - 36.953, 588.12
     - 36.944, 588.07
     - 154 to 62

``comparator_delay``
~~~~~~~~~~~~~~~~~~~~

The earlier deck ran one transient of 14.5 us to 15.4 us with a 0.5 ns step limit, and its fast comparator
switched through the whole window. The deck now makes three runs of the same circuit (the fast range, the
slow range and the trip-point ramps) and holds the input that a run does not use at 0 V, so only the short
fast run needs a short step. Its step limit went from 0.5 ns to 0.05 ns, and the slow run's from 0.5 ns
to 2 ns, which moved net_off_gate_slow_ns by 0.03 ns at ss_cold_high_coil (ngspice on two copies of a run
folder, one with each limit). Both decks ran in one command,
``signoff sim COPY comparator_delay comparator_delay_old --corner tt,ss_cold --samples 0 -j 1``, where COPY
is a copy of ``signoff/comparator.toml`` under ``build/`` that holds the earlier deck as the extra bench
``comparator_delay_old`` (extracted comparator, driver and reference on their schematics).

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier deck, one run (s)
     - New deck, fast, slow and trip-point runs (s)
   * - tt
     - 279
     - 10.7, 26.0 and 12.3, 49 in all
   * - ss_cold
     - 275
     - 12.4, 28.0 and 10.5, 51 in all

The earlier deck took 218 s at tt in the solver comparison above. The figures of the two decks differ,
because the new one drives the fast comparator as the terminal of a conducting switch and biases both
comparators from the reference (the comparator's notes, section Testbenches). In the same command
net_off_gate_fast_ns was 0.80 ns at tt and 1.85 ns at ss_cold on the earlier deck, and 1.62 ns and 3.37 ns
on the new one. With two runs at a time, ``signoff sim signoff/comparator.toml comparator_delay --corner
tt,ss_cold_high_coil --samples 0 -j 2`` took 61.8 s at tt (14.1, 36.9 and 10.8 s) and 63.0 s at
ss_cold_high_coil (20.1, 29.2 and 13.7 s) for the new deck, so its analysis time varies by about 25% with the
load of the machine.

Settings that moved a figure too far
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These ran at tt and were not taken. The switching benches need the 0.25 ns step limit, and a tighter
truncation error (``trtol=1``) with a longer limit does not replace it.

.. list-table::
   :header-rows: 1

   * - Bench and setting
     - Figure, before and after
   * - ``pce_fast``, 1 ns step limit, Sparse
     - reverse_pct 10.087 to 7.742, pce_pct 78.154 to 79.000
   * - ``pce_fast``, 0.5 ns step limit
     - reverse_pct 10.070 to 9.777
   * - ``pce_fast``, 1 ns step limit with ``trtol=1``
     - reverse_pct 10.070 to 10.399
   * - ``control_wake``, 0.90 V ramp with a 1 ns step limit, Sparse
     - net_off_at_wake_ns 2.010 to 2.166, then 1.554 to 1.991
   * - ``control_wake``, 0.90 V ramp with a 0.5 ns step limit
     - 2.010 to 2.166, then 1.933 to 2.079
   * - ``control_wake``, 0.90 V ramp with a 1 ns step limit and ``trtol=1``
     - 2.010 to 2.166, then 1.957 to 2.110
   * - ``pce_slow``, 40 ns step limit, Sparse
     - pce_pct 90.111 to 89.816

The 0.90 V ramp alone, with Sparse and 0.25 ns, gave 2.012 to 2.168 ns.

The solver on the other long benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These benches are unchanged. They ran at tt with Sparse (the configuration with ``method=gear`` alone, copied
under ``build/``) and with KLU (``signoff/violin_bridge.toml``), in two commands one after the other.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures, Sparse
     - Figures, KLU
     - Analysis time (s)
   * - ``comparator_delay``
     - net_off_gate_fast_ns 0.018, net_off_gate_slow_ns 27.709, i_fast_ua 49.568
     - -0.021, 27.754, 49.569
     - 294 to 218
   * - ``driver_delay``
     - i_fast_ua 29.391, i_slow_ua 0.0724
     - 29.391, 0.0724
     - 176 to 151
   * - ``function``
     - pulses_per_cycle 1
     - 1
     - 417 to 309 (both ranges)
   * - ``range_switch``
     - both_closed_ns 0, closings_max 1, both_closed_low_ns 0, closings_max_low 1
     - the same
     - 268 to 234 (both runs)

Estimate of the CI run
----------------------

This is an estimate. No whole ``signoff run`` of ``signoff/violin_bridge.toml`` and no ``.ci/run`` was made
with the new settings. Each bench's CPU time per run in the last CI run is scaled by the ratio of its new
deck with KLU to its old deck with Sparse at tt, from the runs above. ``wake_ramp``, ``wake_low`` and the
short benches were not rerun and keep their last CI times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, last CI run
     - Ratio at tt
     - CPU s, estimate
   * - ``startup``
     - 13
     - 4824
     - 0.40 (341 s to 135 s)
     - 1929
   * - ``control_wake``
     - 13
     - 4299
     - 0.67 (321 s to 214 s)
     - 2880
   * - ``pce_slow``
     - 14
     - 3284
     - 0.28 (216 s to 61 s)
     - 924
   * - ``pce_fast``
     - 13
     - 2312
     - 0.63 (176 s to 111 s)
     - 1458
   * - ``wake_ramp``
     - 1
     - 693
     - 1
     - 693
   * - ``comparator_delay``
     - 3
     - 674
     - 0.74
     - 499
   * - ``charged_store``
     - 3
     - 585
     - 0.47 (147 s to 69 s, both KLU)
     - 275
   * - ``range_switch``
     - 3
     - 527
     - 0.87
     - 458
   * - ``wake_low``
     - 1
     - 470
     - 1
     - 470
   * - ``function``
     - 3
     - 386
     - 0.74
     - 286
   * - ``driver_delay``
     - 2
     - 372
     - 0.86
     - 320
   * - the short benches
     - 
     - about 270
     - 1
     - about 270
   * - all rows
     - 
     - about 18700
     - 
     - about 10460

The ratio of ``charged_store`` leaves out the gain of KLU, so it is high. The rows then need about 8240 CPU
seconds less. In the last run the rows kept 7.3 cores busy on average (18700 CPU s in 2573 s), so their wall
time falls by about 1130 s to about 1440 s. The fault's three ``reference_wake`` runs take under 10 s each,
where its ``function`` run took 349 s. If the fault runs after the rows, as the separate times of the last
run suggest, the whole CI run is estimated at 49 min less 19 min and less 5 min, about 25 minutes on eight
cores. If the fault instead shares the eight cores with the rows, the estimate is about 29 minutes.
``control_wake``, with ten of its thirteen runs on the mismatch samples at ss_cold, is now the largest part.

First circuit
-------------

The figures below come from one run of all benches of ``signoff/violin_bridge.toml`` on the schematic
netlists of the first circuit, with eight runs at a time on eight cores and one ngspice thread each. The CPU
time per input cycle is taken at ss_cold, as the design review asks.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Cycles
     - Analysis time at ss_cold (s)
     - CPU time per cycle (s)
     - Runs in a whole sign-off
   * - ``pce_fast``
     - 40 at 6.78 MHz
     - 66
     - 1.65
     - 13 (3 corners, 10 samples)
   * - ``pce_slow``
     - 40 at 125 kHz
     - 56
     - 1.40
     - 13
   * - ``startup``
     - 85 at 6.78 MHz
     - 138
     - 1.63
     - 13
   * - ``function``
     - 30 at 6.78 MHz and 60 at 125 kHz
     - 50 and 83
     - 1.65 and 1.38
     - 3
   * - ``control_wake``
     - 156 at 6.78 MHz
     - 134 (CI run)
     - 0.86
     - 3
   * - ``comparator_delay``
     - one slow and several fast cycles
     - 91
     - 
     - 3
   * - ``driver_delay``
     - one slow and 63 fast cycles
     - 156 (tt)
     - 
     - 1
   * - ``ref_startup``, ``reference_wake``, ``driver_sleep``, ``comparator_dc``, ``bridge_ron``
     - 
     - 3 to 11 each
     - 
     - 3 each

The whole set of benches took 75 CPU-minutes and 11 minutes on eight cores. A whole CI run in a fresh clone
(``.ci/run``: install, netlists, the pytest tests, and ``signoff run`` with the planted fault) took 67
CPU-minutes and 11.1 minutes on eight cores, of which the spec check took 565 s and the fault 94 s. On a
two-core machine the same run is projected at about 35 minutes. The startup bench (13 runs of 85 cycles) was
the longest part.

The figures above come from the first circuit. With the drawn bridge and comparator and the benches added
since (the hand-over, RANGE-change, charged-store and brown-out rows, and ``control_wake`` over ten mismatch
samples), one ``.ci/run`` in a fresh clone on eight cores spent about 8 minutes on the bridge's and the
comparator's own configurations and 43 minutes on the rows of ``signoff/violin_bridge.toml`` and 6 minutes on its planted fault. That is over the
30-minute aim and inside the 120-minute limit. The longest new parts are ``wake_ramp`` and ``wake_low`` (about
four minutes each at ss_cold) and the ten ``control_wake`` samples.
