Run time
========

Every testbench prints ngspice's analysis time. The figures below come from one run of all benches of
``signoff/violin_bridge.toml`` on the schematic netlists, with eight runs at a time on eight cores and one
ngspice thread each. The CPU time per input cycle is taken at ss_cold, as the design review asks.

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
two-core machine the same run is projected at about 35 minutes. The startup bench (13 runs of 85 cycles) is the
longest part, as the plan expected.

The figures above come from the first circuit. With the drawn bridge and comparator and the benches added
since (the hand-over, RANGE-change, charged-store and brown-out rows, and ``control_wake`` over ten mismatch
samples), one ``.ci/run`` in a fresh clone on eight cores spent about 8 minutes on the bridge's and the
comparator's own configurations and 43 minutes on the rows of ``signoff/violin_bridge.toml`` and 6 minutes on its planted fault. That is over the
30-minute aim and inside the 120-minute limit. The longest new parts are ``wake_ramp`` and ``wake_low`` (about
four minutes each at ss_cold) and the ten ``control_wake`` samples.
