# Crossings and special cases

The corners of `signoff/corners.toml` put each extreme of process, temperature and coil amplitude together. The
crossings mix them the other way, and the special cases leave normal operation. Both run outside CI from
`benches/cases.toml`, which includes the whole rectifier's configuration and adds the crossing corners and the
special-case benches. You run them with

    make crossings
    make special_cases

and read the figures in `build/crossings/spec/values.csv` and `build/special_cases/*/spec/values.csv`.

## Crossings

| Corner | Process | Temperature | Coil peak | vdd of the block benches | Resistors and capacitors |
|---|---|---|---|---|---|
| ff_hot_low_coil | ff | 85 C | 1.5 V | 1.28 V | low |
| ss_hot_low_coil | ss | 85 C | 1.5 V | 1.28 V | high |
| ss_cold_low_passives | ss | -40 C | 1.5 V | 1.28 V | low |
| ff_hot_high_passives | ff | 85 C | 1.95 V | 1.66 V | high |

ss, -40 C with a 1.95 V coil, the crossing where the reverse charge at 6.78 MHz was worst, is now the fourth corner
of `signoff/corners.toml` (`ss_cold_high_coil`), so CI holds every row there and it is no longer a crossing.

The figures below come from one run of all nine benches of `make crossings` at the four crossings,
`signoff sim benches/cases.toml bridge_ron comparator_dc comparator_delay driver_sleep reference_wake ref_startup
pce_fast pce_slow startup --corner <the four crossings> --samples 0 --out build/crossings`, on the circuit of
commit 6bf3713: the extracted bridge and comparator (with its fast folding sources held in saturation by MCBN2's
six units, MN3 and MN4 at L 1 and MP1F at 32 units, and the parallel fingers merged) and the driver and the
reference on their schematics. The rows that hold at every corner are held here too, and the rows set at one
corner are given for reference.

| Figure | Limit | ff_hot_low_coil | ss_hot_low_coil | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|
| `bridge_ron` current path (ohm) | 20 (12 at tt) | 11.6 | 13.8 | 14.0 | 8.43 |
| `bridge_ron` S segment alone (ohm) | 200 or more at tt | 222 | 261 | 277 | 167 |
| `pce_fast` pce_pct | 70 | 76.1 | 77.9 | 78.9 | 81.3 |
| `pce_fast` vcr | 0.85 | 0.882 | 0.872 | 0.885 | 0.905 |
| `pce_fast` reverse_pct | 10 (project 7) | 0.52 | 0.48 | 0.84 | 0.57 |
| `pce_fast` delay_on_ns | | 10.5 | 12.2 | 10.3 | 9.32 |
| `pce_fast` delay_off_max_ns, latest opening after the terminal's fall through VOUT | | -3.48 | -1.00 | 0.61 | -1.73 |
| `pce_fast` ictl_ua | 200 at tt | 166 | 138 | 138 | 167 |
| `pce_slow` pce_pct | 80 | 86.0 | 88.8 | 88.5 | 87.7 |
| `pce_slow` reverse_pct | 5 | 0.18 | 0.76 | 0.80 | 0.30 |
| `pce_slow` ictl_ua | 6 at tt | 5.90 | 3.06 | 3.13 | 6.94 |
| `startup` t90_us | 10 | 3.69 | 3.81 | 3.75 | 3.42 |
| `ref_startup` start_us, worse range | 10 | 2.15 | 2.68 | 3.81 | 2.69 |
| `comparator_delay` net_off_gate_fast_ns | 2.5 | -1.70 | -0.03 | 1.07 | -1.11 |
| `comparator_delay` net_off_gate_slow_ns | 80 | -26.1 | 39.0 | 56.7 | -21.7 |
| `comparator_dc` least saturation margin (mV) | 50 | 81 | 103 | 300 | 86 |
| `comparator_dc` inversion coefficient, slow and fast tail | 0.1 or less and 7 or more at tt | 0.065, 4.47 | 0.066, 4.70 | 0.149, 10.3 | 0.070, 5.18 |
| `reference_wake` wake_rise_v | 0.9 to 1.05 | 1.036 | 1.035 | 1.050 | 0.982 |
| `reference_wake` wake_fall_v | 0.85 or less | 0.822 | 0.832 | **0.864** | 0.770 |
| `reference_wake` reference current, slow range (uA) | 0.8 at tt | 0.807 | 0.642 | 0.716 | 0.673 |

Against the run on the comparator before this repair (commit 57e53a7), PCE at 6.78 MHz fell by 0.9 to 2.4
points at the crossings, most at ff_hot_low_coil, because the switch now opens earlier with forward current
and the fast range's control current rose (the comparator's notes, section "Mismatch at ss_cold and in the slow
range"). The least saturation margin, that of the INN side in the fast range, fell from 209 to 270 mV to 81 to
103 mV at the three hot crossings, because VCP sits lower in the fast range.

The figure in bold misses a limit that holds at every corner. Every block works at every crossing, and the
locked rows of the specification hold at all four. One row of the project's own misses at ss, -40 C with a
1.5 V coil and low resistors and capacitors:

- `wake_fall`, the rail at which WAKE falls again, is 0.864 V against 0.85 V. The passive rail at a 1.5 V coil
  does not dip that low, but the margin below the wake threshold is smaller there. This crossing miss was not
  traced further and is not in `signoff/pending`, which lists the rows of the sign-off configurations.

The comparator's own row `net_turn_off_fast`, which missed at this crossing before the repair (2.506 ns), gives
1.07 ns.

The rows of one corner (the tt rows of the bridge's path, the S segment, the inversion coefficients, the control
and reference currents, and `brownout_wake_fall` at ss_cold) are printed as missed in the run's report where a
crossing falls outside them, as `bridge_small_segment` at ff_hot_high_passives (167 ohm) and
`brownout_wake_fall` at three crossings (0.94 to 1.28 us). Those are not limits there. `brownout_wake_fall`
holds at ss_cold alone because at the faster and hotter corners the brown-out detector trips below 0.6 V and
the rail detector drops WAKE about 1 us after the crossing instead (the row's reason): `signoff sim
signoff/violin_bridge.toml reference_wake --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0` gave
1.17 us at tt and 0.23 us at ss_cold, and wake_fall_v 0.810, 0.824, 0.815 and 0.816 V at the four corners.

## Special cases

The special cases ran with `make special_cases` on the circuit of the `.ci/run` of commit 57e53a7 (extracted
bridge and comparator with its folding boost, MPFN, MPFNC and MNF0 at four units and the parallel fingers
merged, the driver with its S enable chain and the reference on their schematics), each at the corner where it
is hardest. `benches/cases.toml` holds a row for each of them, so the runs below say met or missed.

| Case | Command | Figure | Row |
|---|---|---|---|
| RANGE high at 125 kHz | `signoff sim benches/cases.toml wrong_range --corner tt --samples 0` | 37 to 39 closings of every gate in each cycle, PCE 35.7%, reverse charge 1.7%, VCR 0.907, control current 125 uA | wrong_range_overlap, met (0 ns with both sides closed) |
| Field removed from a charged store, fast range | `signoff sim benches/cases.toml field_removed device_voltages --corner ff_hot --samples 0` | no gate closing after the field, 3.0e-5% of the load's charge back through the bridge | field_removed_closings_fast, met |
| Field removed from a charged store, slow range | same run | no gate closing after the field, 0.084% of the load's charge back through the bridge | field_removed_closings_slow, met |
| Device voltages, 1.95 V coil, 20 kohm | same run | at most 1.942 V between two terminals of a bridge device over the second half of each run (MN1 and MN2, fast range), 1.9504 V over the whole run | device_voltages, met |

The largest voltage over the whole run, 1.9504 V in this run, is 0.4 mV over the kit's 1.95 V rating. It comes
in the first microseconds, while the control starts into a store preset near the coil peak with the coil at
its full amplitude. The row judges the second half of each run, where the part runs in steady state, so it is
met. The run before the folding boost and the S enable chain gave 1.951 V, 1 mV over the rating, in the same
place, and the repaired comparator does not move it. On the first circuit that start gave 2.11 V across MP1F.
The start-up hold of the repaired driver keeps a gate at the rail unless its own terminal is above it, which
removed that peak.

The run before MPFN, MPFNC and MNF0 took four units gave 37 to 39 closings per cycle and PCE 36.7% with RANGE
high at 125 kHz, 2.2e-5% of the load's charge back after the field in the fast range and the same 0.084% in
the slow range.

An earlier run of the same cases, with a driver interlock on the opposite terminal that was later taken out
(the driver's notes), gave 38 to 40 closings per cycle with RANGE high at 125 kHz and 7.1e-5% of the load's
charge back after the field in the fast range, and otherwise within 0.1 point or 1 mV of the run before the
folding boost, which gave 39 closings per cycle and PCE 36.9% with RANGE high at 125 kHz.

The first circuit, before the repairs, gave 25 gate closings after the field in the slow range and 60 closings
of every gate in each cycle with RANGE high at 125 kHz (PCE 34.8%). The project's own rows `range_switch`
(RANGE switched both ways and held low at 6.78 MHz, at every corner) and `charged_store` (a charged store with
the coil at rest, at every corner) cover the other mode changes in CI.
