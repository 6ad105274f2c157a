Design review
=============

The plan was reviewed before design started, by working concrete cases through it at the worst corner. The
table keeps each failing case that held, how the plan or the circuit was changed, and the testbench or run
that covers it. Status says what the project runs today. A case marked *open* is listed in
``signoff/pending`` or is planned for a later stage of the work.

.. list-table::
   :header-rows: 1
   :widths: 28 10 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - VCR at 6.78 MHz with a 47 nH coil (60 ohm tank) and a 20 ohm path was 0.81 at ss_cold.
     - blocks the specification
     - 12 nH coil (15 ohm tank). Current path 12 ohm or less at tt and 20 ohm or less at ss_cold with the
       gates driven from the rail.
     - ``bridge_ron`` (rows ``bridge_path_typical``, ``bridge_path``), ``pce_fast`` prints ``vcr`` and the
       drift at every corner.
     - covered
   * - At ss_cold the high-side body diodes drop about 0.95 V, so a diode start leaves the rail below the
       control's least working rail and the gates are never released.
     - blocks the specification
     - Until WAKE, each high-side gate is tied to the opposite coil terminal (cross-coupled start). WAKE rises
       between the control's least working rail and the passive rail.
     - ``startup`` prints ``plateau_v`` and ``v_first_drive_v``. ``control_wake`` shows the unit current, the
       gate closings and the turn-off delay just after WAKE (row ``net_turn_off_at_wake``).
     - covered
   * - ``t90_us`` taken against the run's own final value passes a rectifier that never wakes.
     - sign-off gap
     - The final value counts only if it is at least 0.85 vcoil and every driven gate closes in each of the
       last 20 cycles, with WAKE held.
     - ``tests/test_measure.py`` (a trace that settles at the passive level gives no ``t90_us``). Planted
       fault ``wake_stuck_low``, which holds WAKE low and fails row ``wake_rise``.
     - covered
   * - ``start_us`` taken against the run's own final current passes a reference stuck at zero.
     - sign-off gap
     - The live current comes from ``.op`` with ``.nodeset`` in the same deck, and a 100 us ramp must also end
       within 10% of it.
     - ``ref_startup``, and ``tests/test_measure.py`` (a dead reference gives no settling time).
     - covered
   * - WAKE on the rail alone with a stuck reference leaves the comparators unbiased. With OUT high both
       switches close and short the 1 nF store in about 33 ns.
     - blocks the specification
     - WAKE needs the rail and the reference current both good. The comparator's OUT rests low without bias.
     - ``comparator_dc`` prints ``out_nobias_slow_v`` and ``out_nobias_fast_v``. ``reference_wake`` checks WAKE
       against the current.
     - covered
   * - The slow-range slope was taken 1000 times too low, and the slow comparator delay had no budget.
     - costs margin
     - Net turn-off delay 2.5 ns or less (fast) and 80 ns or less (slow) at every corner.
     - ``comparator_delay`` in both ranges at the real slopes, loaded by its driver (rows
       ``net_turn_off_fast``, ``net_turn_off_slow``).
     - covered
   * - ``pulses_per_cycle`` averaged over 10 cycles passes one skipped and one doubled closing.
     - sign-off gap
     - Each driven gate prints its fewest and its most closings in any one cycle, only while WAKE is held.
     - ``tests/test_measure.py`` (skipped and doubled closings in both orders, missing and garbled traces).
     - covered
   * - The CI run time was undercounted by half.
     - costs margin
     - PCE testbenches preset the tank and the store. Each testbench is timed at ss_cold.
     - the run time page
     - covered
   * - With a 100:1 tail ratio the inversion targets can hold for only one device at one corner.
     - costs margin
     - Targets restated: the narrow device at IC 0.1 or less at the slow tail, the wide one at 7 or more at
       the fast tail, at tt.
     - ``comparator_dc`` prints each pair device's IC at both tails (rows ``inversion_slow``,
       ``inversion_fast``).
     - covered
   * - No run starts the slow range from an empty store, so a part that never wakes at 125 kHz meets every
       row. Before WAKE the cross-coupled high side conducts backwards and the rail follows the coil down
       twice per cycle, and the driver rules for GF (held high in the slow range, tied to OPP before WAKE)
       clash.
     - blocks the specification
     - The slow half of ``function`` starts from an empty 10 nF store and a coil at rest, and counts closings
       only while WAKE is held. WAKE has hysteresis. WAKE low overrides RANGE for GF.
     - ``function`` (rows ``function_typical``, ``function``), ``driver_sleep``.
     - covered
   * - Found in simulation of the whole circuit: at ss_cold the pass switches of the driver, gated from a
       0.5 V rail, never close the high-side switches, and the rail stalls on the body diodes.
     - blocks the specification
     - The driver has a port TERM on its own coil terminal and a start-up pull-down to OPP driven from it while
       WAKE is low (design notes, start-up stalled at ss_cold).
     - ``startup`` and ``function`` at ss_cold, ``driver_sleep`` at a 0.5 V rail.
     - covered
   * - Found in simulation of the whole circuit: on a rail at the wake threshold at ss_cold the comparator and
       driver opened the switch after the coil terminal had fallen through the rail, and the rail collapsed.
     - blocks the specification
     - Comparator bias and driver chain reworked with low-Vt devices, and a larger deliberate offset.
     - ``control_wake`` (row ``net_turn_off_at_wake``).
     - covered
   * - Found in the review of the first circuit: when WAKE rose, the pass devices let go of GF before the output
       stage was live, because ``awake`` was pulled up by a small regular-Vt PMOS against the pass PMOS gate. At
       ss_cold on a 0.965 V rail GF was undriven for about 124 ns and the switch conducted backwards.
     - sign-off gap
     - The pass devices are gone. ``awake`` is driven by a low-Vt PMOS, the output stages take the gates first,
       and a slow ``release`` lets the start-up devices go 3 to 5 ns later (make-before-break).
     - ``driver_wake`` (rows ``handover_time``, ``handover_order``), ``wake_ramp`` and ``wake_low`` at ss_cold
       (rows ``wake_ramp_held``, ``wake_ramp_closings``, ``wake_low_held``, ``wake_low_closings``).
     - ``wake_ramp`` met; ``wake_low`` open after three recorded attempts, listed in ``signoff/pending`` (the
       comparator closes too late on a 1.0 V rail)
   * - Found in the review of the first circuit: the deliberate offset at the wake threshold was smaller than
       its mismatch spread, so ``net_turn_off_at_wake`` (2.33 ns against 2.5 ns at ss_cold) would miss in about
       four parts in ten.
     - costs margin, sign-off gap
     - Larger pair, folding and mirror devices, and a wake threshold of about 1.0 V.
     - ``control_wake`` over the ten mismatch samples at ss_cold (row ``net_turn_off_at_wake_mismatch``).
     - open after three recorded attempts, listed in ``signoff/pending``
   * - Found in the review of the first circuit: in the slow range at ff and 85 C with a 1.5 V coil, the
       low-Vt devices of the comparators and drivers leaked 9.8 uA, and PCE was 80.8%.
     - blocks the specification
     - The comparator's fast tail and fast folding sources are cut off by regular-Vt switches in the slow range,
       and the driver's devices that sit idle in the slow range are longer or behind a header.
     - ``pce_slow`` at ff_hot with a 1.5 V coil (row ``pce_slow_low_coil_hot``), ``driver_delay`` (row
       ``driver_current_slow_hot``).
     - covered
   * - Found in the review of the first circuit: the switch closes about 7 ns after the terminal passes VOUT,
       with about 145 mV across it, because the deliberate offset delays turn-on as much as it advances
       turn-off.
     - costs margin
     - None in this design. An offset that changes sign with the switch state belongs to the later
       delay-compensation work.
     - ``pce_fast`` and ``pce_slow`` print ``overdrive_on_mv``, ``delay_on_ns`` and ``conduction_ns``.
     - recorded
   * - Found in the review of the first circuit: the start-up boost node followed a coil terminal while WAKE was
       high, so with RANGE low at 6.78 MHz an F segment closed while awake and both sides closed together, and
       the pass PMOS carried about 45 uA from a terminal above the rail into VDDC.
     - blocks the specification (at a mode change)
     - Once released, the gate of the boost PMOS follows its own terminal, so it has no gate drive at any rail,
       and the pass devices are gone. A brown-out detector in the reference drops WAKE on a collapsed rail, on
       which both comparator outputs sat high at ss_cold.
     - ``range_switch`` at every corner (rows ``range_switch_overlap``, ``range_low_overlap``,
       ``range_switch_closings``, ``range_low_closings``), ``reference_wake`` (row ``brownout_wake_fall``).
     - met at every corner in the ``.ci/run`` of commit ff28a9a, with the bias repair of the comparator and the
       reference; before it, ss_cold_high_coil closed both sides for 25.9 ns in the cycles after RANGE returned
       high (the driver's notes)
   * - Found in the review of the first circuit: with a charged store, WAKE low and the coil at rest, each gate
       followed the opposite terminal and all four switches conducted, up to 92 mA from the store.
     - costs margin
     - While WAKE is low, a gate is pulled below the rail only while its own terminal is above it, and held at
       the rail otherwise.
     - ``charged_store`` at every corner (rows ``charged_store_mean``, ``charged_store_peak``), ``driver_sleep``
       (row ``sleep_at_rest``).
     - covered
   * - Found in the review of the first circuit: with RANGE high at 125 kHz each closing re-trips the fast
       comparator, so each gate closes about 60 times in every conduction window and PCE falls to about a
       third.
     - costs margin
     - None. The README's operating conditions state that RANGE must match the input frequency.
     - ``wrong_range`` in ``benches/cases.toml`` (run outside CI, recorded in the corner cases page).
     - recorded
   * - Found in the review of the drawn core: at ss and -40 C with a 1.95 V coil, a condition inside the
       specified range that no corner covered, the reverse charge at 6.78 MHz was 10.3%. The comparator
       saturated while its switch conducted (X at the rail, D1 clamped 0.78 V below it), so its 51 mV offset
       acted at turn-on and hardly at turn-off, and the gate opened 2.7 ns after the terminal fell through
       VOUT.
     - blocks the specification
     - The fourth corner ``ss_cold_high_coil``. A folding boost (MP1E and MP2E, 20 units on each side,
       switched in by Z while OUT is high, and kept off the folding nodes in the slow range by series switches
       on RL) keeps D1 at its cascode level while the switch conducts, so X starts to fall at the static trip
       point.
     - Every row at ``ss_cold_high_coil``. ``pce_fast`` prints the opening time after the terminal's
       crossing and the switch current at the opening. Row ``reverse_fast_margin`` (7% at every corner).
     - covered: 10% or less at the four corners and in every mismatch sample, and under the project's 7% at
       every corner (0.61%, 2.52%, 0.56% and 0.69% at tt, ss_cold, ff_hot and ``ss_cold_high_coil``,
       ``make check`` on commit 6bf3713, extracted comparator)
   * - Found in the review of the drawn core: an offset large enough to buy the late turn-off back while the
       switch is closed would sit near the 129 mV that conduction gives at its peak, and trip at once.
     - costs margin
     - No offset that changes with the switch's state. The boost is equal on both folding nodes, so it cancels
       at X and leaves the trip point where it is.
     - ``comparator_delay`` prints the static trip point with the switch open and closed.
     - covered
   * - Found in the review of the drawn core: an offset stepped after a delay element misses its 1 to 2 ns
       window, because the driver's delays spread 7.6 to 12.7 ns over corners.
     - costs margin
     - No delay element. The boost is switched by Z inside the comparator, and it only has to be on before
       the pair empties the fold, which happens during conduction.
     - ``pce_fast`` and ``control_wake`` at every corner.
     - covered
   * - Found in the review of the drawn core: a lower closing threshold applied just after an early opening
       would close the switch again in the same cycle, because the terminal steps up by I R_path.
     - blocks the specification
     - No lower closing threshold is used, so nothing has to be armed.
     - ``function`` and ``startup`` (one closing per cycle) at every corner and mismatch sample.
     - covered at the four corners in ``function``; without such a threshold a gate still closes a second
       time in some cycles after an opening near the current's reversal, in ``pce_fast`` at
       ``ss_cold_high_coil`` without mismatch and in some of its mismatch samples there and at ss_cold
       (``make check`` on commit 6bf3713; the comparator's notes, section "Mismatch at ss_cold and in the slow
       range"), which no row counts
   * - Found in the review of the drawn core: the comparator's own row drove INP as an unloaded sine 100 mV
       above INN and gave 1.42 ns at ss, -40 C with a 1.95 V coil, while the circuit opened 2.7 ns after the
       crossing.
     - sign-off gap
     - The fast half of ``comparator_delay`` drives INP with the circuit's input: a rise at 30 mV/ns to
       180 mV, a step to 130 mV as the switch closes, and a fall at 16 mV/ns to -50 mV, at every corner,
       with a step limit fine enough for the edge that it times.
     - ``comparator_delay`` (row ``net_turn_off_fast``) in ``signoff/comparator.toml``, on the same extracted
       comparator, driver and reference as the whole rectifier's runs.
     - covered; the row is met at every corner (2.21 ns at ss_cold with the fast folding sources in saturation,
       ``make check`` on commit 6bf3713)
   * - Found in the review of the drawn core: one sigma of offset (11 to 12 mV) moves the opening by 0.6 to
       1.2 ns at the fourth corner, and every locked mismatch row runs at tt.
     - sign-off gap
     - A project row on the reverse charge at 6.78 MHz over ten mismatch samples at ``ss_cold_high_coil``.
     - ``pce_fast`` (row ``reverse_fast_high_coil_mismatch``).
     - covered: the row missed (13.9% in sample 7, and comparator 1 of sample 6 stopped switching once its
       bias had settled) until MPFN, its cascode MPFNC and MNF0 took four units each (the comparator's notes,
       section "Mismatch at ss_cold_high_coil"); it is met with 0.76% to 5.38% over the ten samples in the
       ``.ci/run`` of commit 57e53a7
   * - Found in the review of the drawn core: ``make pce_fast``, the README's first command, failed in a fresh
       clone, because it built the netlists but not the layouts, and it would have run ten mismatch samples.
     - costs a user
     - The target builds the layouts and runs the typical corner alone.
     - The README's two commands in a fresh clone with an empty HOME.
     - covered
   * - Mismatch rows ran at tt and ``ss_cold_high_coil`` (6.78 MHz), not where each range's reverse charge
       is worst.
     - blocks the specification
     - Twenty-sample rows at ss_cold and ``ss_cold_high_coil`` (125 kHz); comparator repaired.
     - ``reverse_fast_cold_mismatch``, ``reverse_slow_high_coil_mismatch``
     - fast met; slow missed (5.38%), listed
   * - Twenty samples held no low-bias sample; one reached 11.71% at ss_cold.
     - blocks the specification
     - Fifty-sample row; NB diode nine units, MPF0 four.
     - ``reverse_fast_cold_mismatch``, ``make reverse_spread``
     - met

The driver has one port more than the architecture gives it (TERM). That change has not been through a review
of its own by reviewers who had no part in it.
